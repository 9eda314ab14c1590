* Second integrator's network: R2, Rd2 and C2

.subckt integrator2_rc vss inp inn dacp dacn sp sn outp outn

* Input resistors from the first integrator, 400k a side
xr2p inp sn vss sky130_fd_pr__res_high_po w=0.35 l=400.43 $ 400k, same as Rin so v1 and v2 scale alike
xr2n inn sp vss sky130_fd_pr__res_high_po w=0.35 l=400.43 $ matches xr2p

* DAC resistors, 775k a side, from the model's best worst-corner SNDR
xrdp dacp sn vss sky130_fd_pr__res_high_po w=0.35 l=778.02 $ 775k, set by the model over the three corners (k2/k1 = 1.41 at nominal RC)
xrdn dacn sp vss sky130_fd_pr__res_high_po w=0.35 l=778.02 $ matches xrdp

* Integrating capacitors, 5 pF a side as four 1.25 pF MIM plates
xc2p1 sn outp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF, a quarter of C2 = 5 pF for +-0.2 V at fast RC
xc2p2 sn outp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF, a quarter of C2 = 5 pF for +-0.2 V at fast RC
xc2p3 sn outp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF, a quarter of C2 = 5 pF for +-0.2 V at fast RC
xc2p4 sn outp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF, a quarter of C2 = 5 pF for +-0.2 V at fast RC
xc2n1 sp outn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF, a quarter of C2 = 5 pF for +-0.2 V at fast RC
xc2n2 sp outn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF, a quarter of C2 = 5 pF for +-0.2 V at fast RC
xc2n3 sp outn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF, a quarter of C2 = 5 pF for +-0.2 V at fast RC
xc2n4 sp outn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF, a quarter of C2 = 5 pF for +-0.2 V at fast RC

* Wire estimates: met3 bottom plates (2500 um2) on the outputs, routing on the summing nodes
cwop outp vss 75f
cwon outn vss 75f
cwsn sn vss 15f
cwsp sp vss 15f
.ends integrator2_rc
