DAC pulse area after a 0 and after a 1: comparator, rto_dac and the first integrator
.include ../netlist/bias.spice
.include ../netlist/integrator1.spice
.include ../netlist/comparator.spice
.include ../netlist/rto_dac.spice

.param ts=781.25n
.param tstart=200n
.param cycles=24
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

* Comparator input: the bits 1 0 0 1 1 0 from the first clock edge on, changing half a period
* ahead of each decision. The pattern holds every pair of bits, its mean is zero, and the
* integrator moves at most one step either side of vcm, so even a DAC of twice the area stays
* inside the output range.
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
cpinq q 0 5f
cpinqb qb 0 5f

* DAC under test, measured into the integrator and crossed as in the modulator
xdac1 vdd 0 vrefp vrefn phi pd q qb d1p d1n rto_dac
cwd1p d1p 0 5f
cwd1n d1n 0 5f
vmeasp d1p d1p_int 0
vmeasn d1n d1n_int 0
xint1 vdd 0 inp inn v1p v1n d1n_int d1p_int mid mid vbn vbp vcm integrator1
rinp mid inp 1k
rinn mid inn 1k

* Second DAC and the second integrator's input resistors as loads
xdac2 vdd 0 vrefp vrefn phi pd q qb d2p d2n rto_dac
xrd2p d2p mid 0 sky130_fd_pr__res_high_po w=0.35 l=778.02
xrd2n d2n mid 0 sky130_fd_pr__res_high_po w=0.35 l=778.02
xr2p v1p mid 0 sky130_fd_pr__res_high_po w=0.35 l=400.43
xr2n v1n mid 0 sky130_fd_pr__res_high_po w=0.35 l=400.43

* Replica of Rin at the corner, 0.1 V across it near vcm, to turn the area into a full scale
vrintop rin_top 0 {vicm+50m}
xrin rin_top rin_end 0 sky130_fd_pr__res_high_po w=0.35 l=400.43
vrinend rin_end rin_low 0
vrinlow rin_low 0 {vicm-50m}

* The latch's resting state at the operating point is arbitrary, so the integrator starts at
* its balance, outputs and summing nodes alike, whatever the DAC does there
.ic v(v1p)={vicm} v(v1n)={vicm} v(xint1.sp)={vicm} v(xint1.sn)={vicm}

.save v(clk) v(q) v(qb) i(vmeasp) i(vmeasn) v(v1p) v(v1n) i(vrinend)

.tran 1n {tstart+cycles*ts+20n} 0 2n

.control
run
set wr_singlescale
set wr_vecnames
wrdata dac_isi.txt v(clk) v(q) v(qb) i(vmeasp) i(vmeasn) v(v1p) v(v1n) i(vrinend)
.endc
.end
