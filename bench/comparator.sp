Comparator decision time at 1 mV of each sign, loaded as in the modulator
.include ../netlist/comparator.spice
.include ../netlist/rto_dac.spice
.include ../netlist/level_shifter.spice

.param ts=781.25n
.param tstart=200n
.param cycles=6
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

* Input: +1 mV and -1 mV in turn through 1 kohm, changing half a period ahead of each decision
.param tchange={tstart+0.5*ts+20n}
vcp cp_source 0 pulse({vicm-vbit/2} {vicm+vbit/2} {tchange} 2n 2n {ts-2n} {2*ts})
rcp cp_source cp 1k
vcn cn_source 0 pulse({vicm+vbit/2} {vicm-vbit/2} {tchange} 2n 2n {ts-2n} {2*ts})
rcn cn_source cn 1k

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
