Pulse areas of both DACs at zero input, each into its own integrator
.include ../netlist/bias.spice
.include ../netlist/integrator1.spice
.include ../netlist/integrator2.spice
.include ../netlist/comparator.spice
.include ../netlist/rto_dac.spice
.include ../netlist/level_shifter.spice

.param ts=781.25n
.param tstart=200n
.param cycles=9
.param vicm=0.45
.param vbit=10m

* Supply and references
vsupply vdd 0 {vdd}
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

* Comparator input: the bits 1 0 0 1 1 0 from the first clock edge on, changing half a
* period ahead of each decision
.param tchange={tstart+0.5*ts+20n}
.param vhigh={vicm+vbit/2}
.param vlow={vicm-vbit/2}
vcp cp_source 0 pwl(0 {vhigh} {tchange} {vhigh} {tchange+2n} {vlow} {tchange+2*ts} {vlow} {tchange+2*ts+2n} {vhigh}
+ {tchange+4*ts} {vhigh} {tchange+4*ts+2n} {vlow} {tchange+5*ts} {vlow} {tchange+5*ts+2n} {vhigh} {tchange+6*ts} {vhigh}) r={tchange}
rcp cp_source cp 1k
vcn cn_source 0 pwl(0 {vlow} {tchange} {vlow} {tchange+2n} {vhigh} {tchange+2*ts} {vhigh} {tchange+2*ts+2n} {vlow}
+ {tchange+4*ts} {vlow} {tchange+4*ts+2n} {vhigh} {tchange+5*ts} {vhigh} {tchange+5*ts+2n} {vlow} {tchange+6*ts} {vlow}) r={tchange}
rcn cn_source cn 1k

* Power-down held low, driven from the digital domain
vpd pd_source 0 0
rpd pd_source pd 500

xbias vdd 0 vrefp vrefn pd vbn vbp vcm bias
xcmp vdd 0 cp cn clk pd q qb comparator
cwq q 0 10f
cwqb qb 0 10f
vdig_source vdig 0 {vdig}
xshift vdd vdig 0 q qb bit level_shifter
cflop bit 0 5f
cwbit bit 0 10f

* First DAC into the first integrator, crossed as in the modulator, with integrator2's
* input resistors as its load and v2 at vicm
xdac1 vdd 0 vrefp vrefn phi pd q qb d1p d1n rto_dac
cwd1p d1p 0 5f
cwd1n d1n 0 5f
vmeas1p d1p d1p_int 0
vmeas1n d1n d1n_int 0
xint1 vdd 0 in1p in1n v1p v1n d1n_int d1p_int mid mid vbn vbp vcm integrator1
rin1p mid in1p 1k
rin1n mid in1n 1k
xr2p v1p mid 0 sky130_fd_pr__res_high_po w=0.35 l=400.43
xr2n v1n mid 0 sky130_fd_pr__res_high_po w=0.35 l=400.43
cwire1p v1p 0 20f
cwire1n v1n 0 20f

* Second DAC into the second integrator, fed from vicm through 1k in place of ota1, with
* the T-network arms and the comparator's input pair as its load
xdac2 vdd 0 vrefp vrefn phi pd q qb d2p d2n rto_dac
cwd2p d2p 0 5f
cwd2n d2n 0 5f
vmeas2p d2p d2p_int 0
vmeas2n d2n d2n_int 0
xint2 vdd 0 in2p in2n v2p v2n d2p_int d2n_int vbn vbp vcm integrator2
rin2p mid in2p 1k
rin2n mid in2n 1k
xarmp v2p mid 0 sky130_fd_pr__res_high_po w=0.35 l=1002.55
xarmn v2n mid 0 sky130_fd_pr__res_high_po w=0.35 l=1002.55
ccmpp v2p 0 20f
ccmpn v2n 0 20f
cwire2p v2p 0 15f
cwire2n v2n 0 15f

.save v(clk) v(q) v(qb) i(vmeas1p) i(vmeas1n) i(vmeas2p) i(vmeas2n) v(v1p) v(v1n) v(v2p) v(v2n)
+ v(xint1.sp) v(xint1.sn) v(xint2.sp) v(xint2.sn)

.tran 1n {tstart+cycles*ts+20n} 0 2n
.option noinit

.control
run
set wr_singlescale
set wr_vecnames
wrdata dac_pulse.txt v(clk) v(q) v(qb) i(vmeas1p) i(vmeas1n) i(vmeas2p) i(vmeas2n) v(v1p) v(v1n) v(v2p) v(v2n) v(xint1.sp) v(xint1.sn) v(xint2.sp) v(xint2.sn)
.endc
.end
