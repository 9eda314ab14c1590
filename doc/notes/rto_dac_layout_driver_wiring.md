# rto_dac layout: the drivers' wiring and the full scale

The drawn rto_dac (`layout/rto_dac.tcl`) keeps the four switches in a block of their own. The two
nfet switches sit side by side in one orientation, each as two fingers of w = 2.5 around one
drain, and the two pfet switches sit above them, each as two fingers of w = 6, in an n-well on
vrefp with its own n-tap. Each floating node is then one metal2 line of 1.7 µm from an nfet drain
to the pfet drain above it, and dacn is dacp moved by the column pitch. The extraction gives each
of them 3.0 fF of wiring, and both match to 0.01 fF. With every switch open, a 1 MHz AC run on the
extracted cell gives Ca = 9.5 fF at tt and 9.7 fF at ss_cold, against 11.4 and 11.9 fF for the
schematic with its 2 fF wire estimate, so Rd1·Ca stays near 2.7 ns before the bench's own 5 fF.

## First floorplan

The first floorplan drew the drivers as ota1_core is drawn: an nfet row and a pfet row, each with
a gate channel above and a source-drain channel below, and a metal3 spine on the left for each of
the twelve nets that joined two channels. It passed DRC and LVS, but its extraction put 20 to
25 fF on each driver node (gna 20.4 fF, gpa 21.4 fF, phig 24.8 fF) where the schematic had
estimated 1 fF, and 167 fF in the whole cell. `dac_isi` then lost 4 % of its full scale at
ss_cold.

We reran `dac_isi` at ss_cold with the extracted capacitors kept on some nets only. Those of dacp
and dacn alone gave 0.4918 V. Keeping those of gna and gnb as well took 2.2 % off it, and
keeping those of the phase nets (phib, phig, phigb and the stacks' inner nodes) instead took 2 %,
while gpa and gpb cost 0.1 %. At
0.9 V and 0 C the minimum drivers of the nfet switches charge their gates through two pfets in
series, and every femtofarad on those nets delays the start of the pulse.

## Columns

The drivers are now drawn in twelve columns, each one input with its pfet below and its nfet
above, joined by a metal1 line between their gate contacts. The pfets' contacts drop to two
tracks over the vdd rail, and the nfets' rise to two tracks under the vss rail, which is also the
switches' substrate tap. Nets whose spans leave room share a track, and each driver output joins
its tracks with one metal3 line midway between two columns. gna and gnb run on up to their
switches, and gpa and gpb to a track over the pfet switches. The b side's four columns repeat the
a side's, so each switch gate reaches its switch as the other does.

| Wiring, fF | gna | gnb | gpa | gpb | phig | phigb | dacp | dacn | cell | area, µm² |
|---|---|---|---|---|---|---|---|---|---|---|
| first floorplan | 20.4 | 19.8 | 21.4 | 22.3 | 24.8 | 24.7 | 3.0 | 3.0 | 167 | 1,908 |
| columns | 3.9 | 3.9 | 5.7 | 5.7 | 6.6 | 5.3 | 3.0 | 3.0 | 65 | 483 |

| fs_v in `dac_isi`, V | tt | ss_cold | ff_hot |
|---|---|---|---|
| rto_dac schematic with its wire estimates | 0.49889 | 0.49210 | 0.49883 |
| first floorplan | 0.49606 | 0.47264 | 0.49760 |
| columns | 0.49778 | 0.48696 | 0.49822 |
| columns, change against the schematic | -0.22 % | -1.04 % | -0.12 % |

| fs_v at ss_cold with the extracted capacitors on some nets only, V | first floorplan | columns |
|---|---|---|
| dacp, dacn | 0.49179 | 0.49180 |
| dacp, dacn, gna, gnb | 0.48092 | 0.48980 |
| dacp, dacn, gpa, gpb | 0.49158 | 0.49140 |
| dacp, dacn and the phase nets | 0.48171 | 0.48877 |
| dacp, dacn, q, qb, phi, pd | | 0.49120 |
| every net | 0.47264 | 0.48696 |

The full scale still moves by more than 0.1 % at every corner. At tt and ff_hot about 0.1 % of
it comes from the smaller Ca: the schematic without its wire estimates, whose Ca is 9.4 fF at
tt, gives 0.49828, 0.49220 and 0.49818 V. The rest comes from the drivers' wiring, most of all
at ss_cold. Rd1 is not changed here. isi_pct stays between 0.008 and 0.016 % at the three
corners.

Runs: every figure from `signoff sim -j 1 signoff/rto_sdm.toml dac_isi --corner tt,ss_cold,ff_hot`
with ota1_core extracted. The schematic row is commit f33166b, and the schematic without wire
estimates is that of commit 0c2f00e run without rto_dac's layout key. The first floorplan was a
working copy on f33166b, never committed. The columns are commit 0c2f00e. The runs on some
nets only replaced `netlist/rto_dac.spice` in a scratch copy of f33166b by the extraction with
the other capacitors deleted. The AC run used the extraction with the kit's ngspice library, phi low, q
high and both outputs driven together at 0.45 V.
