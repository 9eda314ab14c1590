* Level shifter from vdd to vdig, out follows in (out high while in is high)

.subckt level_shifter vdd vdig vss in inb out

* Pull-downs, driven from the vdd domain. No device sits on vdd, which is a port only to name
* the domain of in and inb.
xpda x in vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt, w/l of 20 against 0.21 in xpua, so it wins with 0.9 V of gate drive at slow and cold
xpdb y inb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xpda

* Cross-coupled pull-ups on vdig
xpua x y vdig vdig sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, so the pull-down wins and the overlap current is short
xpub y x vdig vdig sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xpua

* Output inverter on x, so out is in
xbp out x vdig vdig sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 15 fF of flip-flop and wire
xbn out x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet
.ends level_shifter
