* First-integrator OTA core: two-stage Miller, lvt pair, both common-mode loops open at the ports

* Each common-mode loop has its sense node and the gates it drives on separate
* ports (sense and gate, ocm and cmin), so that the loop bench can break it.
* ota1 ties them.

* The Miller resistors are drawn in two segments each, and each segment brings its
* own contact head. The sense, output-sense and body resistors are single snakes,
* each as long as the chain of 61.74 um segments that it replaced, plus the length
* of one head for each joint (48, 32 and 12 segments).
.subckt ota1_rz a b sub
xr1 a n1 sub sky130_fd_pr__res_high_po w=0.35 l=16.58
xr2 n1 b sub sky130_fd_pr__res_high_po w=0.35 l=16.58
.ends ota1_rz

.subckt ota1_core vdd vss inp inn outp outn vbn vbp vcm sense gate ocm cmin

* Input pair and tail
xm1p d1p inp tail body sky130_fd_pr__nfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ weak inversion for gm/Id at 3 uA
xm1n d1n inn tail body sky130_fd_pr__nfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ matched to xm1p
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ six unit widths in one finger as drawn, a little over six unit currents by the narrow-width effect

* Stage-1 loads under local common-mode control
xm2p d1p gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ reference for the stage-2 mirror
xm2n d1n gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched to xm2p
xrs1p d1p sense vss sky130_fd_pr__res_high_po w=0.35 l=2997.15 $ 3 Mohm sense, sets stage-1 gain with ro
xrs1n d1n sense vss sky130_fd_pr__res_high_po w=0.35 l=2997.15 $ matched to xrs1p
xcs1p d1p sense sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 500 fF bypass keeps the local loop fast
xcs1n d1n sense sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ matched to xcs1p

* Stage 2, mirrors the loads at 3/2 so it tracks the tail over corners
xm3p outp d1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 4.5 uA, 3/2 of a load
xm3n outn d1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matched to xm3p
xm4p outp ncm vss vss sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ sink, 4.5 times the CMFB diode
xm4n outn ncm vss vss sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ matched to xm4p

* Miller compensation
xrzp d1p zp vss ota1_rz $ 35k puts the nulling zero below the unity-gain frequency
xrzn d1n zn vss ota1_rz $ matched to xrzp
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2 $ 1.6 pF sets the unity-gain frequency
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2 $ matched to xccp

* Output common-mode sense
xro1p outp ocm vss sky130_fd_pr__res_high_po w=0.35 l=1997.95 $ 2 Mohm, light next to the 400k load
xro1n outn ocm vss sky130_fd_pr__res_high_po w=0.35 l=1997.95 $ matched to xro1p
xcop outp ocm sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF bypass for the CMFB loop
xcon outn ocm sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matched to xcop

* Output CMFB amplifier. The sink diode takes a unit current plus the pair's
* difference current, so both halves of the pair steer the sinks.
xm5a c1 cmin ctail body sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for a low Vgs, so xm5t keeps its drain voltage at ss and 0 C
xm5b ncm vcm ctail body sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to xm5a
xm5t ctail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two bias units
xm6a c1 c1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, one unit at balance
xm6b ncm c1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xm5a into the sink diode
xm6c ncm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit, the sink diode's current at balance
xm7 ncm ncm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink reference, one unit

* Forward body bias for both lvt pairs, which sit in one deep n-well. A bias
* half unit into 750k gives 0.28 V at 0 C and 0.40 V at 70 C. The bias is PTAT,
* but the sources rise with temperature too, so the junctions stay below 0.3 V
* of forward bias while the tails keep their drain voltage at ss, 0.9 V and 0 C.
xmb1 bodyhalf vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two bias units in series, half a unit
xmb2 body vbp bodyhalf vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second of the series pair
xrb body vss vss sky130_fd_pr__res_high_po w=0.35 l=748.83 $ 750k, the least that holds the common-mode margin with resistors low at ss and 0 C

.ends ota1_core
