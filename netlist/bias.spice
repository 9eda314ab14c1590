* Bias: self-starting PTAT beta multiplier, unit outputs on vbn and vbp, vcm divider, power-down

.subckt bias vdd vss vrefp vrefn pd vbn vbp vcm

* Core at IB/2: M2 has K = 8 times the width of M1, so I(R) = n*VT*ln(K)/R
xm1 a a vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ weak inversion at 0.5 uA; l=8 keeps n flat over corners
xm2a g a r vss sky130_fd_pr__nfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ one of K = 8 units of M1
xm2b g a r vss sky130_fd_pr__nfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ one of K = 8 units of M1
xm2c g a r vss sky130_fd_pr__nfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ one of K = 8 units of M1
xm2d g a r vss sky130_fd_pr__nfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ one of K = 8 units of M1
xm2e g a r vss sky130_fd_pr__nfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ one of K = 8 units of M1
xm2f g a r vss sky130_fd_pr__nfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ one of K = 8 units of M1
xm2g g a r vss sky130_fd_pr__nfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ one of K = 8 units of M1
xm2h g a r vss sky130_fd_pr__nfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ one of K = 8 units of M1
xr r vss vss sky130_fd_pr__res_high_po w=0.35 l=128 $ 128k sets IB = 2*n*VT*ln(K)/R near 1 uA with n = 1.18
* Drawn as in the netlist except the mirror pfets, each two interdigitated units of
* w=16, which LVS merges back into one device.
xmp1 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide for a low Vsg at ss_cold, long against supply pull
xmp2 g g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xmp1

* vbn output: two core pfet units give IB into the unit nfet diode
xmp3a vbn g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 2 x IB/2
xmp3b vbn g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 2 x IB/2
xmn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit nfet that the blocks mirror

* vbp output: two M1 units sink IB from the unit lvt pfet diode
xmn3a vbp a vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 2 x IB/2, saturated down to 0.1 V at ss_cold
xmn3b vbp a vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 2 x IB/2
xmp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit lvt pfet that the blocks mirror

* Start-up
* The pull-up holds s high until node a, the slow node of the core, is close to its
* final level. xmk then sinks several times the pull-up current and xms lets go of g.
* xcs lifts s with a fast supply ramp, because the pull-up alone takes several us to
* raise s past the threshold of xms at ss_cold.
xmleak s vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak enough for xmk to hold s low at ff_hot
xmk s a vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L of half M1, short so that s carries little capacitance
xms g s ms vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls g down hard while s is high
xmscut ms pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts xms in power-down, W/L 13 against the 2 of xms so the kick keeps its strength
xcs s vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, several times the rest of s

* Power-down: pd swings to vdig and reaches gates only. The core stops with g at vdd and
* a at vss, and the outputs go to their off rails. s is held at vdd while xmscut keeps xms
* off, so the kick is already set when pd falls. Holding s low instead left the restart to
* the slow pull-up, 48 us at ss_cold.
xpip pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xpin pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xpg g pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, nothing else drives g while pd is high
xpa a pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xps s pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, s carries no current in power-down
xpbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xpbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* vcm divider
xrcmp vrefp vcm vss sky130_fd_pr__res_high_po w=0.35 l=1504.3 $ 1.5M, 0.23 uA from the references
xrcmn vcm cm vss sky130_fd_pr__res_high_po w=0.35 l=1504.3 $ matches xrcmp
xcmcut cm pdb vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, so 0.8 V of gate drive at ss_cold leaves a few kohm beside 1.5M
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF against gate kickback, 0.75 us with the divider

.ends bias
