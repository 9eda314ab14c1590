Bias start-up under supply ramps of 1 us, 10 us and 1 ms, a dip to 0.3 V and a power-down pulse
.include ../netlist/bias.spice

* One bias per supply case, each with the gate loads that the modulator hangs on it:
* 20 unit nfets on vbn, 4 unit lvt pfets on vbp and four lvt CMFB gates on vcm.
* The loads run from their own supply so that the cell current stays apart.
.subckt loaded_bias vdd vrefp vrefn vload pd_source vbn vbp vcm
* Power-down from the digital domain through 500 ohm
rpd pd_source pd 500

xdut vdd 0 vrefp vrefn pd vbn vbp vcm bias

xn1 vload vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 vload vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 vload vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 vload vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn5 vload vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn6 vload vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn7 vload vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn8 vload vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn9 vload vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn10 vload vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn11 vload vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn12 vload vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn13 vload vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn14 vload vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn15 vload vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn16 vload vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn17 vload vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn18 vload vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn19 vload vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn20 vload vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

xp1 0 vbp vload vload sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 0 vbp vload vload sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 0 vbp vload vload sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4 0 vbp vload vload sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

xc1 vload vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2 vload vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc3 vload vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc4 vload vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Bias lines across the modulator
cwvbn vbn 0 200f
cwvbp vbp 0 100f
cwvcm vcm 0 100f
.ends loaded_bias

.param trise=1u
.param tdip=200u
.param vdip=0.3
.param dipsag={vdip/vdd}
.param tpd=100u
.param tpdheld=20u

* Supplies: 1 us, 10 us and 1 ms ramps, a 10 us ramp followed by a dip to 0.3 V, and a 10 us
* ramp for the power-down case. The references scale with vdd so that they never lead it.
vsup1 sup1 0 pwl(0 0 {trise} 0 {trise+1u} {vdd})
vsup2 sup2 0 pwl(0 0 {trise} 0 {trise+10u} {vdd})
vsup3 sup3 0 pwl(0 0 {trise} 0 {trise+1000u} {vdd})
vsup4 sup4 0 pwl(0 0 {trise} 0 {trise+10u} {vdd} {tdip} {vdd} {tdip+1u} {vdip} {tdip+21u} {vdip} {tdip+22u} {vdd})
vsup5 sup5 0 pwl(0 0 {trise} 0 {trise+10u} {vdd})
vrp1 rp1 0 pwl(0 0 {trise} 0 {trise+1u} {vrefp})
vrp2 rp2 0 pwl(0 0 {trise} 0 {trise+10u} {vrefp})
vrp3 rp3 0 pwl(0 0 {trise} 0 {trise+1000u} {vrefp})
vrp4 rp4 0 pwl(0 0 {trise} 0 {trise+10u} {vrefp} {tdip} {vrefp} {tdip+1u} {vrefp*dipsag} {tdip+21u} {vrefp*dipsag} {tdip+22u} {vrefp})
vrp5 rp5 0 pwl(0 0 {trise} 0 {trise+10u} {vrefp})
vrn1 rn1 0 pwl(0 0 {trise} 0 {trise+1u} {vrefn})
vrn2 rn2 0 pwl(0 0 {trise} 0 {trise+10u} {vrefn})
vrn3 rn3 0 pwl(0 0 {trise} 0 {trise+1000u} {vrefn})
vrn4 rn4 0 pwl(0 0 {trise} 0 {trise+10u} {vrefn} {tdip} {vrefn} {tdip+1u} {vrefn*dipsag} {tdip+21u} {vrefn*dipsag} {tdip+22u} {vrefn})
vrn5 rn5 0 pwl(0 0 {trise} 0 {trise+10u} {vrefn})

* Power-down held low in the supply cases. In the restart case pd rises long after the bias has
* settled and falls 20 us later, at vdig with 2 ns edges.
vpd5 pdin5 0 pwl(0 0 {tpd} 0 {tpd+2n} {vdig} {tpd+tpdheld} {vdig} {tpd+tpdheld+2n} 0)

rsup1 sup1 vdd1 2
rsup2 sup2 vdd2 2
rsup3 sup3 vdd3 2
rsup4 sup4 vdd4 2
rsup5 sup5 vdd5 2
rrp1 rp1 vrefp1 20
rrp2 rp2 vrefp2 20
rrp3 rp3 vrefp3 20
rrp4 rp4 vrefp4 20
rrp5 rp5 vrefp5 20
rrn1 rn1 vrefn1 20
rrn2 rn2 vrefn2 20
rrn3 rn3 vrefn3 20
rrn4 rn4 vrefn4 20
rrn5 rn5 vrefn5 20

* Load supplies follow their own case
eld1 vload1 0 sup1 0 1
eld2 vload2 0 sup2 0 1
eld3 vload3 0 sup3 0 1
eld4 vload4 0 sup4 0 1
eld5 vload5 0 sup5 0 1

xcase1 vdd1 vrefp1 vrefn1 vload1 0 vbn1 vbp1 vcm1 loaded_bias
xcase2 vdd2 vrefp2 vrefn2 vload2 0 vbn2 vbp2 vcm2 loaded_bias
xcase3 vdd3 vrefp3 vrefn3 vload3 0 vbn3 vbp3 vcm3 loaded_bias
xcase4 vdd4 vrefp4 vrefn4 vload4 0 vbn4 vbp4 vcm4 loaded_bias
xcase5 vdd5 vrefp5 vrefn5 vload5 pdin5 vbn5 vbp5 vcm5 loaded_bias

* IB probes: a unit nfet on vbn with its drain held at vbn, so that it copies the diode exactly
eprb1 prb1 0 vbn1 0 1
eprb2 prb2 0 vbn2 0 1
eprb3 prb3 0 vbn3 0 1
eprb4 prb4 0 vbn4 0 1
eprb5 prb5 0 vbn5 0 1
vib1 prb1 pd1 0
vib2 prb2 pd2 0
vib3 prb3 pd3 0
vib4 prb4 pd4 0
vib5 prb5 pd5 0
xprb1 pd1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprb2 pd2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprb3 pd3 vbn3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprb4 pd4 vbn4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprb5 pd5 vbn5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbp probe on the 10 us case: a unit lvt pfet from a copy of vdd into a copy of vbp
epsrc psrc 0 vdd2 0 1
vibp psrc ps2 0
epdrn pdrn 0 vbp2 0 1
xprbp pdrn vbp2 ps2 ps2 sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Replica of the core resistor from a known voltage, for the design current at this corner
vrep rep 0 0.064
xrrep rep 0 0 sky130_fd_pr__res_high_po w=0.35 l=128

.save v(sup1) v(sup2) v(sup3) v(sup4) v(sup5) v(pdin5) i(vib1) i(vib2) i(vib3) i(vib4) i(vib5) i(vibp)
.save i(vsup2) i(vrp2) i(vrn2) v(vcm2) v(rep) i(vrep)

* Gear integration: the trapezoidal rule rings on the probe current at the 50 ns step
.option method=gear
.tran 20n 1201u 0 50n

.control
run
set wr_singlescale
set wr_vecnames
wrdata bias_start.txt v(sup1) v(sup2) v(sup3) v(sup4) v(sup5) v(pdin5) i(vib1) i(vib2) i(vib3) i(vib4) i(vib5) i(vibp) i(vsup2) i(vrp2) i(vrn2) v(vcm2) v(rep) i(vrep)
.endc
.end
