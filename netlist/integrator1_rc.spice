* First integrator's network: Rin, Rd1, C1 and the resonator T network

.subckt integrator1_rc vss inp inn dacp dacn resp resn sp sn outp outn

* Input resistors, 400k a side, Rin*C1 = 4 Ts; res_high_po w=0.35 gives 996.5 ohm/um plus 718 ohm of heads
xrinp inp sn vss sky130_fd_pr__res_high_po w=0.35 l=400.43 $ 400k, thermal noise 115 nV/rtHz for both sides
xrinn inn sp vss sky130_fd_pr__res_high_po w=0.35 l=400.43 $ matches xrinp

* DAC resistors, 278.5k a side, from the pulse area of the drawn DAC at tt
xrdp dacp sn vss sky130_fd_pr__res_high_po w=0.35 l=278.77 $ full scale 0.4978 V at 280k, so 0.45 % less for 0.5 V
xrdn dacn sp vss sky130_fd_pr__res_high_po w=0.35 l=278.77 $ matches xrdp

* Integrating capacitors, 7.8 pF a side as four 1.95 pF MIM plates; top plate on the summing node
xc1p1 sn outp sky130_fd_pr__cap_mim_m3_1 w=31.08 l=31.08 $ 1.95 pF, a quarter of C1 = 4 Ts/Rin
xc1p2 sn outp sky130_fd_pr__cap_mim_m3_1 w=31.08 l=31.08 $ 1.95 pF, a quarter of C1 = 4 Ts/Rin
xc1p3 sn outp sky130_fd_pr__cap_mim_m3_1 w=31.08 l=31.08 $ 1.95 pF, a quarter of C1 = 4 Ts/Rin
xc1p4 sn outp sky130_fd_pr__cap_mim_m3_1 w=31.08 l=31.08 $ 1.95 pF, a quarter of C1 = 4 Ts/Rin
xc1n1 sp outn sky130_fd_pr__cap_mim_m3_1 w=31.08 l=31.08 $ 1.95 pF, a quarter of C1 = 4 Ts/Rin
xc1n2 sp outn sky130_fd_pr__cap_mim_m3_1 w=31.08 l=31.08 $ 1.95 pF, a quarter of C1 = 4 Ts/Rin
xc1n3 sp outn sky130_fd_pr__cap_mim_m3_1 w=31.08 l=31.08 $ 1.95 pF, a quarter of C1 = 4 Ts/Rin
xc1n4 sp outn sky130_fd_pr__cap_mim_m3_1 w=31.08 l=31.08 $ 1.95 pF, a quarter of C1 = 4 Ts/Rin

* Resonator T network: 1M arms and a 43k shunt give 48.5M across, 5.8 kHz with C1, R2 and C2
xrtp1 resp tp vss sky130_fd_pr__res_high_po w=0.35 l=1002.55 $ 1M arm, outer
xrtp2 tp sn vss sky130_fd_pr__res_high_po w=0.35 l=1002.55 $ 1M arm, inner
xrtn1 resn tn vss sky130_fd_pr__res_high_po w=0.35 l=1002.55 $ matches xrtp1
xrtn2 tn sp vss sky130_fd_pr__res_high_po w=0.35 l=1002.55 $ matches xrtp2
xrts tp tn vss sky130_fd_pr__res_high_po w=0.35 l=42.18 $ 43k shunt, sets 48.5M across with the arms

* Wire estimates: met3 bottom plates (3900 um2 at 0.03 fF/um2) on the outputs, routing on the summing nodes
cwop outp vss 120f
cwon outn vss 120f
cwsn sn vss 15f
cwsp sp vss 15f
cwtp tp vss 5f
cwtn tn vss 5f
.ends integrator1_rc
