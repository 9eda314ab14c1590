Whole modulator at +0.25 FS from a supply ramp
.include ../netlist/sdm.spice

.param ts=781.25n
.param tramp=1u
.param cycles=384
.param vin=0.125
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

* Input at +0.25 FS, 1k a side
vinp inp_source 0 {vicm+vin/2}
rinp inp_source inp 1k
vinn inn_source 0 {vicm-vin/2}
rinn inn_source inn 1k

* Power-down held low, driven from the digital domain
vpd pd_source 0 0
rpd pd_source pd 500

xdut vdd vdig 0 inp inn vrefp vrefn clk phi pd bit sdm

* Decimator clock on vdig in phase with clk, 2 ns edges through 500 ohm, and its reset,
* released just after the edge of cycle 60 so that the last word falls inside the run
vclkdig clk_dig_source 0 pulse(0 {vdig} {tramp} 2n 2n {ts/2-2n} {ts})
rclkdig clk_dig_source clk_dig 500
cclkdig clk_dig 0 5f
vreset reset_source 0 pwl(0 {vdig} {tramp+60*ts+20n} {vdig} {tramp+60*ts+22n} 0)
rreset reset_source reset 500
creset reset 0 5f

* Decimator RTL in Icarus on the shifted bit
.model from_vdig adc_bridge(in_low={vdig/2} in_high={vdig/2})
.model decimator d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/decimator.vvp"]
abit [bit] [bit_in] from_vdig
* The ratio strap is tied to vss (ratio 64) at the bridge itself. A strap node of its own,
* through 500 ohm, changed the time steps enough to move a few of the 384 bits.
adigital [clk_dig reset pd 0] [clk_dig_in reset_in pd_in ratio128_in] from_vdig
adecimator [clk_dig_in reset_in pd_in ratio128_in bit_in] [word21 word20 word19 word18 word17 word16 word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0 valid_out] decimator

* The decimator's input flip-flop and the wire to it
cflop bit 0 5f
cwbit bit 0 10f

.save v(clk) v(bit) v(vdig) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vcm) v(xdut.vbn)

.tran 1n {tramp+cycles*ts} 0 10n

* Looser than the header's reltol=1e-4, which the DAC's pulse area in the block benches needs.
* With the 10 ns maximum step it gave the same bits and a weighted mean within 0.03 % FS at
* every corner, in less than half the time.
.options reltol=1e-3

.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata sdm_dc.txt v(clk) v(bit) v(vdig) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vcm) v(xdut.vbn)
eprvcd clk_dig_in reset_in valid_out word21 word20 word19 word18 word17 word16 word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0 > sdm_dc_word.vcd
.endc
.end
