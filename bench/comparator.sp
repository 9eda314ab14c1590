Comparator decisions at 1 mV and at 0.2 to 0.87 V of each sign, loaded as in the modulator
.include ../netlist/comparator.spice
.include ../netlist/rto_dac.spice
.include ../netlist/level_shifter.spice

.param ts=781.25n
.param tstart=200n
.param cycles=20
.param vicm=0.45
.param vbit=1m

* Supplies and references
vsupply vdd 0 {vdd}
vdig_source vdig 0 {vdig}
vrefp_source refp 0 {vrefp}
rrefp refp vrefp 20
vrefn_source refn 0 {vrefn}
rrefn refn vrefn 20
vmid mid 0 {vicm}

* Clock phases, 2 ns edges through 500 ohm
vclk clk_source 0 pulse(0 {vdd} {tstart} 2n 2n {ts/2-2n} {ts})
rclk clk_source clk 500
vphi phi_source 0 pulse(0 {vdd} {tstart+0.1*ts} 2n 2n {ts/2-2n} {ts})
rphi phi_source phi 500

* Input across, changing half a period ahead of each decision: 1 mV of alternating sign for
* the first six edges, then 0.2 to 0.87 V, as v2 swings when the integrators rail, each size
* once of each sign. The large inputs change sign at eight edges and keep it at six, so that
* neither a late decision nor a comparator that only toggles reads right.
.param tchange={tstart+0.5*ts+20n}
vdiff across 0 pwl(
+ 0 {-vbit}
+ {tchange+0*ts} {-vbit} {tchange+0*ts+2n} {vbit}
+ {tchange+1*ts} {vbit} {tchange+1*ts+2n} {-vbit}
+ {tchange+2*ts} {-vbit} {tchange+2*ts+2n} {vbit}
+ {tchange+3*ts} {vbit} {tchange+3*ts+2n} {-vbit}
+ {tchange+4*ts} {-vbit} {tchange+4*ts+2n} {vbit}
+ {tchange+5*ts} {vbit} {tchange+5*ts+2n} -0.2
+ {tchange+6*ts} -0.2 {tchange+6*ts+2n} 0.2
+ {tchange+7*ts} 0.2 {tchange+7*ts+2n} 0.3
+ {tchange+8*ts} 0.3 {tchange+8*ts+2n} -0.3
+ {tchange+9*ts} -0.3 {tchange+9*ts+2n} -0.4
+ {tchange+10*ts} -0.4 {tchange+10*ts+2n} 0.4
+ {tchange+11*ts} 0.4 {tchange+11*ts+2n} 0.5
+ {tchange+12*ts} 0.5 {tchange+12*ts+2n} -0.5
+ {tchange+13*ts} -0.5 {tchange+13*ts+2n} -0.6
+ {tchange+14*ts} -0.6 {tchange+14*ts+2n} 0.6
+ {tchange+15*ts} 0.6 {tchange+15*ts+2n} 0.7
+ {tchange+16*ts} 0.7 {tchange+16*ts+2n} -0.7
+ {tchange+17*ts} -0.7 {tchange+17*ts+2n} -0.87
+ {tchange+18*ts} -0.87 {tchange+18*ts+2n} 0.87)

* Each side through 1 kohm into 1 pF, as the second integrator's outputs drive it
bcp cp_source 0 v={vicm}+v(across)/2
rcp cp_source cp 1k
ccp cp 0 1p
bcn cn_source 0 v={vicm}-v(across)/2
rcn cn_source cn 1k
ccn cn 0 1p

* Power-down held low, driven from the digital domain
vpd pd_source 0 0
rpd pd_source pd 500

xdut vdd 0 cp cn clk pd q qb comparator

* Bit lines to both DACs with their resistors, and the level shifter into the decimator's flip-flop
cwq q 0 10f
cwqb qb 0 10f
xdac1 vdd 0 vrefp vrefn phi pd q qb d1p d1n rto_dac
xrd1p d1p mid 0 sky130_fd_pr__res_high_po w=0.35 l=278.77
xrd1n d1n mid 0 sky130_fd_pr__res_high_po w=0.35 l=278.77
cwd1p d1p 0 5f
cwd1n d1n 0 5f
xdac2 vdd 0 vrefp vrefn phi pd q qb d2p d2n rto_dac
xrd2p d2p mid 0 sky130_fd_pr__res_high_po w=0.35 l=778.02
xrd2n d2n mid 0 sky130_fd_pr__res_high_po w=0.35 l=778.02
cwd2p d2p 0 5f
cwd2n d2n 0 5f
xshift vdd vdig 0 q qb bit level_shifter
cflop bit 0 5f
cwbit bit 0 10f

.save v(clk) v(q) v(qb)
.tran 0.1n {tstart+cycles*ts} 0 0.5n
.option noinit

.control
run
set wr_singlescale
set wr_vecnames
wrdata comparator.txt v(clk) v(q) v(qb)
.endc
.end
