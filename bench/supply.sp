Whole modulator current with zero input, reference pins and vdig included
.include ../netlist/sdm.spice

.param ts=781.25n
.param tramp=1u
.param cycles=80
.param vicm=0.45

* Supply and references, ramped together so that vrefp never leads vdd
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 2
vrefp_source refp 0 pwl(0 0 {tramp} {vrefp})
rrefp refp vrefp 20
vrefn_source refn 0 pwl(0 0 {tramp} {vrefn})
rrefn refn vrefn 20

* Digital supply for the shifter, ramped with vdd
vdig_source digital 0 pwl(0 0 {tramp} {vdig})
rdig digital vdig 2

* Clock phases from the bench, 2 ns edges through 500 ohm
vclk clk_source 0 pulse(0 {vdd} {tramp} 2n 2n {ts/2-2n} {ts})
rclk clk_source clk 500
vphi phi_source 0 pulse(0 {vdd} {tramp+0.1*ts} 2n 2n {ts/2-2n} {ts})
rphi phi_source phi 500

* Zero input, 1k a side
vinp inp_source 0 {vicm}
rinp inp_source inp 1k
vinn inn_source 0 {vicm}
rinn inn_source inn 1k

* Power-down held low, driven from the digital domain
vpd pd_source 0 0
rpd pd_source pd 500

xdut vdd vdig 0 inp inn vrefp vrefn clk phi pd bit sdm

* The decimator's input flip-flop and the wire to it
cflop bit 0 5f
cwbit bit 0 10f

* Bias probe: a unit nfet on vbn with its drain held at vbn, fed from its own source so that its
* current is not counted
eprobe probe 0 xdut.vbn 0 1
vprobe probe probe_drain 0
xprobe probe_drain xdut.vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Replica of the bias core resistor from a known voltage, for the design current at this corner
vreplica replica 0 0.064
xreplica replica 0 0 sky130_fd_pr__res_high_po w=0.35 l=128

.save v(clk) v(bit) v(vdig) i(vsupply) i(vrefp_source) i(vrefn_source) i(vprobe) i(vreplica) i(vdig_source)

.tran 1n {tramp+cycles*ts} 0 2n

.control
run
set wr_singlescale
set wr_vecnames
wrdata supply.txt v(clk) v(bit) v(vdig) i(vsupply) i(vrefp_source) i(vrefn_source) i(vprobe) i(vreplica) i(vdig_source)
.endc
.end
