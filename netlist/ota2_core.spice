* Second-integrator OTA core: ota1_core at half its current, common-mode loops open at the ports

* Each common-mode loop has its sense node and the gates it drives on separate
* ports (sense and gate, ocm and cmin), so that the loop bench can break it.
* ota2 ties them.

* Nulling resistors as drawn, two segments each. Every segment brings its own
* contact head, so the segments are shortened to hold the value of one device
* of l=69.28 (within 0.01 %, at tt).
.subckt ota2_rz a b sub
xr1 a n1 sub sky130_fd_pr__res_high_po w=0.35 l=34.15
xr2 n1 b sub sky130_fd_pr__res_high_po w=0.35 l=34.15
.ends ota2_rz

.subckt ota2_core vdd vss inp inn outp outn vbn vbp vcm sense gate ocm cmin

* Input pair and tail
xm1p d1p inp tail body sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ weak inversion for gm/Id at 1.5 uA
xm1n d1n inn tail body sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matched to xm1p
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three bias units, 3 uA

* Stage-1 loads under local common-mode control
xm2p d1p gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ reference for the stage-2 mirror
xm2n d1n gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to xm2p
xrs1p d1p sense vss sky130_fd_pr__res_high_po w=0.35 l=3009.8 $ 3 Mohm sense, sets stage-1 gain with ro
xrs1n d1n sense vss sky130_fd_pr__res_high_po w=0.35 l=3009.8 $ matched to xrs1p
xcs1p d1p sense sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 250 fF bypass keeps the local loop fast
xcs1n d1n sense sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ matched to xcs1p

* Stage 2, mirrors the loads at 3/2 so it tracks the tail over corners
xm3p outp d1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 2.25 uA, 3/2 of a load
xm3n outn d1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched to xm3p
xm4p outp ncm vss vss sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ sink, 4.5 times the CMFB diode at 2.25 uA
xm4n outn ncm vss vss sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ matched to xm4p

* Miller compensation
xrzp d1p zp vss ota2_rz $ 70k puts the nulling zero below the unity-gain frequency
xrzn d1n zn vss ota2_rz $ matched to xrzp
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF sets the unity-gain frequency
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ matched to xccp

* Output common-mode sense
xro1p outp ocm vss sky130_fd_pr__res_high_po w=0.35 l=2006.25 $ 2 Mohm, light next to the 1 Mohm T-network arm
xro1n outn ocm vss sky130_fd_pr__res_high_po w=0.35 l=2006.25 $ matched to xro1p
xcop outp ocm sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF bypass for the CMFB loop
xcon outn ocm sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matched to xcop

* Output CMFB amplifier. The sink diode takes a unit current plus the pair's
* difference current, so both halves of the pair steer the sinks.
xm5a c1 cmin ctail body sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt pair fits at 0.45 V input and 0.9 V supply
xm5b ncm vcm ctail body sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xm5a
xm5t ctail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias unit
xm6a c1 c1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, half a unit at balance
xm6b ncm c1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xm5a into the sink diode
xm6c1 ncmhalf vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two bias units in series, the sink diode's half unit at balance
xm6c2 ncm vbp ncmhalf vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second of the series pair
xm7 ncm ncm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink reference at half a unit

* Forward body bias for both lvt pairs, which sit in one deep n-well: a bias
* half unit into 500k gives 0.19 to 0.27 V, so the pairs keep 0.1 V on their
* tails at 0.9 V and 0 C.
xmb1 bodyhalf vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two bias units in series, half a unit
xmb2 body vbp bodyhalf vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second of the series pair
xrb body vss vss sky130_fd_pr__res_high_po w=0.35 l=500.86 $ 500k, below 0.3 V of forward bias at every corner

.ends ota2_core
