ota1 and ota2 in their own integrators: gain, bandwidth, output limits and noise
.include ../netlist/bias.spice
.include ../netlist/integrator1.spice
.include ../netlist/integrator2.spice

.param vicm={(vrefp+vrefn)/2}
.param swing=0.4
.param tstep=0.5u
.param trise=12u
.param tfall=24u

* Supply, references and bias
vsupply vdd 0 {vdd}
vrefp_source vrefp 0 {vrefp}
vrefn_source vrefn 0 {vrefn}
* Power-down held low, driven from the digital domain
vpd pd_source 0 0
rpd pd_source pd 500

xbias vdd 0 vrefp vrefn pd vbn vbp vcm bias
vmid mid 0 {vicm}

* Differential input through 1k a side. The same sources carry the AC drive and the
* large steps that take each output to its limits in the transient.
vin1p in1p_source mid dc 0 ac 0 pwl(0 0 {tstep} 0 {tstep+10n} {swing} {tstep+trise} {swing} {tstep+trise+10n} {-swing})
vin1n in1n_source mid dc 0 ac 0 pwl(0 0 {tstep} 0 {tstep+10n} {-swing} {tstep+trise} {-swing} {tstep+trise+10n} {swing})
rin1p in1p_source in1p 1k
rin1n in1n_source in1n 1k
vin2p in2p_source mid dc 0 ac 0 pwl(0 0 {tstep} 0 {tstep+10n} {swing} {tstep+trise} {swing} {tstep+trise+10n} {-swing})
vin2n in2n_source mid dc 0 ac 0 pwl(0 0 {tstep} 0 {tstep+10n} {-swing} {tstep+trise} {-swing} {tstep+trise+10n} {swing})
rin2p in2p_source in2p 1k
rin2n in2n_source in2n 1k

* First integrator: DAC resistors driven through the switch (phi high), v2 at vicm,
* integrator2's input resistors as the load
xint1 vdd 0 in1p in1n out1p out1n dac1p dac1n mid mid vbn vbp vcm integrator1
rdac1p mid dac1p 2k
rdac1n mid dac1n 2k
xload1p out1p mid 0 sky130_fd_pr__res_high_po w=0.35 l=400.43
xload1n out1n mid 0 sky130_fd_pr__res_high_po w=0.35 l=400.43
cwire1p out1p 0 20f
cwire1n out1n 0 20f

* Second integrator: the T-network arms and the comparator's input pair as the load
xint2 vdd 0 in2p in2n out2p out2n dac2p dac2n vbn vbp vcm integrator2
rdac2p mid dac2p 2k
rdac2n mid dac2n 2k
xload2p out2p mid 0 sky130_fd_pr__res_high_po w=0.35 l=1002.55
xload2n out2n mid 0 sky130_fd_pr__res_high_po w=0.35 l=1002.55
ccmp2p out2p 0 20f
ccmp2n out2n 0 20f
cwire2p out2p 0 15f
cwire2n out2n 0 15f

* Output injection, for the feedback factor of each network
iout1p 0 out1p dc 0 ac 0
iout1n 0 out1n dc 0 ac 0
iout2p 0 out2p dc 0 ac 0
iout2n 0 out2n dc 0 ac 0

.option sparse noinit

.control
op
let out1_cm = (v(out1p) + v(out1n))/2
let out2_cm = (v(out2p) + v(out2n))/2
let out1_diff = v(out1p) - v(out1n)
let out2_diff = v(out2p) - v(out2n)
echo "ota1_op_cm_v = $&out1_cm"
echo "ota1_op_diff_v = $&out1_diff"
echo "ota2_op_cm_v = $&out2_cm"
echo "ota2_op_diff_v = $&out2_diff"
echo "vcm_v = $&v(vcm)"

set wr_singlescale
set wr_vecnames

* Gain from the summing nodes to the outputs, with the inputs driven
alter vin1p acmag=0.5
alter vin1n acmag=-0.5
alter vin2p acmag=0.5
alter vin2n acmag=-0.5
ac dec 20 0.01 1g
let gain1 = (v(out1p) - v(out1n))/(v(xint1.sp) - v(xint1.sn))
let gain2 = (v(out2p) - v(out2n))/(v(xint2.sp) - v(xint2.sn))
let gain1_re = real(gain1)
let gain1_im = imag(gain1)
let gain2_re = real(gain2)
let gain2_im = imag(gain2)
wrdata gain.txt gain1_re gain1_im gain2_re gain2_im

* Feedback factor from the outputs to the summing nodes, with the inputs quiet
alter vin1p acmag=0
alter vin1n acmag=0
alter vin2p acmag=0
alter vin2n acmag=0
alter iout1p acmag=1u
alter iout1n acmag=-1u
alter iout2p acmag=1u
alter iout2n acmag=-1u
ac dec 20 10 10k
let beta1 = (v(xint1.sp) - v(xint1.sn))/(v(out1p) - v(out1n))
let beta2 = (v(xint2.sp) - v(xint2.sn))/(v(out2p) - v(out2n))
let beta1_re = real(beta1)
let beta1_im = imag(beta1)
let beta2_re = real(beta2)
let beta2_im = imag(beta2)
wrdata beta.txt beta1_re beta1_im beta2_re beta2_im
alter iout1p acmag=0
alter iout1n acmag=0
alter iout2p acmag=0
alter iout2n acmag=0

* Output noise with each device's share. Each noise run leaves its integrated plot
* current, so we step back to the spectra before writing them.
set filetype=ascii
noise v(out1p, out1n) vin1p dec 20 10 10k 1
setplot previous
write noise1.raw
noise v(out2p, out2n) vin2p dec 20 10 10k 1
setplot previous
write noise2.raw

* Both outputs to their limits and back, tstep + trise + tfall
tran 20n 36.5u
wrdata limits.txt v(out1p) v(out1n) v(out2p) v(out2n)
.endc
.end
