Loop resistors and integrating capacitors at the corner
.param vicm=0.45

* Each resistor with 0.1 V across it around vicm, body at ground as in the integrators
vtop top 0 {vicm+50m}
vbottom bottom 0 {vicm-50m}
xrin top rin_end 0 sky130_fd_pr__res_high_po w={rin_w} l={rin_l}
vrin rin_end bottom 0
xrd1 top rd1_end 0 sky130_fd_pr__res_high_po w={rd1_w} l={rd1_l}
vrd1 rd1_end bottom 0
xr2 top r2_end 0 sky130_fd_pr__res_high_po w={r2_w} l={r2_l}
vr2 r2_end bottom 0
xrd2 top rd2_end 0 sky130_fd_pr__res_high_po w={rd2_w} l={rd2_l}
vrd2 rd2_end bottom 0
xrarm top rarm_end 0 sky130_fd_pr__res_high_po w={rarm_w} l={rarm_l}
vrarm rarm_end bottom 0
xrshunt top rshunt_end 0 sky130_fd_pr__res_high_po w={rshunt_w} l={rshunt_l}
vrshunt rshunt_end bottom 0

* One plate of each capacitor, top plate driven
vplate plate 0 dc {vicm} ac 1
xc1 plate c1_end sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_l}
vc1 c1_end mid 0
xc2 plate c2_end sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_l}
vc2 c2_end mid 0
vmid mid 0 {vicm}

.control
op
let rin_ohm = 0.1/i(vrin)
let rd1_ohm = 0.1/i(vrd1)
let r2_ohm = 0.1/i(vr2)
let rd2_ohm = 0.1/i(vrd2)
let rarm_ohm = 0.1/i(vrarm)
let rshunt_ohm = 0.1/i(vrshunt)
echo "rin_ohm = $&rin_ohm"
echo "rd1_ohm = $&rd1_ohm"
echo "r2_ohm = $&r2_ohm"
echo "rd2_ohm = $&rd2_ohm"
echo "rarm_ohm = $&rarm_ohm"
echo "rshunt_ohm = $&rshunt_ohm"

ac lin 1 100k 100k
let c1_plate_f = mag(i(vc1))/(2*pi*100k)
let c2_plate_f = mag(i(vc2))/(2*pi*100k)
echo "c1_plate_f = $&c1_plate_f"
echo "c2_plate_f = $&c2_plate_f"
.endc
.end
