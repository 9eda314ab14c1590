Short-circuit noise current of each loop resistor, and a lone 400k open
.param vicm=0.45

* Each resistor from its own source into a 0 V sense, read out as 1 V per A
vtop top 0 dc {vicm+50m} ac 1
vbottom bottom 0 {vicm-50m}
xrin top rin_end 0 sky130_fd_pr__res_high_po w={rin_w} l={rin_l}
vrin rin_end bottom 0
hrin rin_sense 0 vrin 1
xrd1 top rd1_end 0 sky130_fd_pr__res_high_po w={rd1_w} l={rd1_l}
vrd1 rd1_end bottom 0
hrd1 rd1_sense 0 vrd1 1
xr2 top r2_end 0 sky130_fd_pr__res_high_po w={r2_w} l={r2_l}
vr2 r2_end bottom 0
hr2 r2_sense 0 vr2 1
xrd2 top rd2_end 0 sky130_fd_pr__res_high_po w={rd2_w} l={rd2_l}
vrd2 rd2_end bottom 0
hrd2 rd2_sense 0 vrd2 1
xrarm top rarm_end 0 sky130_fd_pr__res_high_po w={rarm_w} l={rarm_l}
vrarm rarm_end bottom 0
hrarm rarm_sense 0 vrarm 1
xrshunt top rshunt_end 0 sky130_fd_pr__res_high_po w={rshunt_w} l={rshunt_l}
vrshunt rshunt_end bottom 0
hrshunt rshunt_sense 0 vrshunt 1

* Lone 400k with one end open
vlone lone_top 0 dc {vicm} ac 1
xlone lone_top lone_end 0 sky130_fd_pr__res_high_po w=0.35 l=400.43

.option sparse

.control
noise v(rin_sense) vtop lin 1 1k 1k
let density = onoise_spectrum
echo "rin_noise_a_rthz = $&density"
noise v(rd1_sense) vtop lin 1 1k 1k
let density = onoise_spectrum
echo "rd1_noise_a_rthz = $&density"
noise v(r2_sense) vtop lin 1 1k 1k
let density = onoise_spectrum
echo "r2_noise_a_rthz = $&density"
noise v(rd2_sense) vtop lin 1 1k 1k
let density = onoise_spectrum
echo "rd2_noise_a_rthz = $&density"
noise v(rarm_sense) vtop lin 1 1k 1k
let density = onoise_spectrum
echo "rarm_noise_a_rthz = $&density"
noise v(rshunt_sense) vtop lin 1 1k 1k
let density = onoise_spectrum
echo "rshunt_noise_a_rthz = $&density"
noise v(lone_end) vlone lin 1 1k 1k
let density = onoise_spectrum
echo "lone_noise_v_rthz = $&density"
.endc
.end
