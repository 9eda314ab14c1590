# Bias layout

The bias is drawn by `layout/bias.tcl` from the kit's device generators. From the bottom up it
stacks the passives over their own channel, three rows of the lvt nfet array and one pfet row in
an n-well on vdd. Every row has a channel of metal2 tracks under it for sources and drains and one
above it for gates, as in ota1_core, and the twelve nets that join two channels run on metal3
spines on the left. vrefp and vrefn each touch one channel only and are labelled on their tracks
at the left edge.

| Place | Devices |
|---|---|
| passive band | R as one snake of 4 fingers, the two divider halves as snakes of 48 fingers side by side in one orientation, xccm beside them |
| nfet row 1 | xmn3a, xm2a, xm2b, xm2c |
| nfet row 2 | xcs, then xm2d, xm1, xm2e |
| nfet row 3 | xmk, xcmcut, xmn, xms, xmscut, xpin, xpa, xpbn, then xm2f, xm2g, xm2h, xmn3b |
| pfet row | xps, xmleak, xpg, xpip, xpbp, xmp, then a dummy, the eight mirror units and a dummy |

## Matching

M1 sits at the centre of a 3 by 3 array with the eight M2 units round it, so both devices share
one centroid. The two units of the vbp output (xmn3a and xmn3b) take opposite corners of the
array's rows 1 and 3, which puts their centroid on M1 as well. Every unit of the array is one
device of four fingers of w = 16, l = 8, so the ratio K = 8 is drawn as 32 equal fingers against
4.

Each pfet of the mirror is drawn as two units of w = 16 in the order xmp1, xmp2, xmp3a, xmp3b,
xmp3b, xmp3a, xmp2, xmp1, between two shorted dummies of the same size. LVS merges each pair of
units back into its netlist device. The start-up and power-down devices stand at the left end of
the rows, away from the array.

Magic extracts a snake of N fingers of length F as N·F − 4.29 + 0.13·N µm (trial extractions with
N from 2 to 48). R takes 4 fingers of 32.94 µm, extracted as 127.99 µm against 128 µm, and each
divider half 48 fingers of 31.30 µm, extracted as 1504.35 µm against 1504.3 µm. Both halves have
the same geometry, so vcm keeps its ratio exactly. Each resistor is one device in the extraction.

## Design failures

The first draft drew each array unit as two fingers of w = 32. Magic's rules failed it on LU.2
(33 places), because the middle of a 32 µm finger lies more than 15 µm from the tap strips above
and below the row. Four fingers of w = 16 pass.

The first floorplan that passed (commit 0b847d9) put the kick capacitor xcs in the passive band,
far from the other devices on s. s then carried 66.5 fF of wiring against the 2 fF estimate, and
the 10 µs ramp case at ss_cold settled in 14.7 µs against 2.7 µs on the schematic, because charge
on s that does not go to vdd weakens the kick through xcs. Moving xcs into the empty end of row 2
and the start-up devices to the left ends of row 3 and the pfet row (commit 9962404) cut s to
29.5 fF and that case to 11.8 µs.

The rest of the slowdown comes from the wiring on g, not from the devices. At ss_cold, the
schematic with all 75 extracted wiring capacitors added gives 11.6 µs for the 10 µs ramp. A
lumped 205 fF from g to vss alone gives 4.3 µs, and 310 fF on a alone 2.8 µs. g couples 40 to
44 fF to vdd, 67 fF to a and 34 to 45 fF to vss, and when vdd ramps that charge holds the mirror's
gates up against the kick. Moving g's tracks away from vdd's in the pfet row's channels took the
coupling only from 44 to 40 fF and left the case at 11.9 µs, so that change was not kept. Most of
the coupling lies in the devices' own gate and contact geometry. The row is met at every corner
and the worst case (the dip) hardly moves, so the circuit was not changed.

## Extraction and figures

The cell measures 29,081 µm² and its extraction carries 1,016 fF of wiring in 75 capacitors.
Counting each capacitor at both of its nets, a carries 311 fF, g 205 fF, r 149 fF, vbp 67 fF,
vcm 61 fF, vbn 45 fF and s 30 fF.

| bias_start, µs | tt | ss_cold | ff_hot |
|---|---|---|---|
| settle_us, extracted | 10.05 | 15.13 | 8.57 |
| settle_restart_us, extracted | 9.47 | 11.74 | 8.57 |
| 10 µs ramp, extracted | 5.10 | 11.84 | 3.93 |
| settle_us, schematic | 10.01 | 14.87 | 8.19 |
| settle_restart_us, schematic | 8.82 | 10.35 | 8.19 |
| 10 µs ramp, schematic | 1.27 | 2.72 | 0.14 |

The worst case is the dip at tt and ss_cold and the restart at ff_hot. The stretch row of 20 µs at
ss_cold is met with 15.13 µs. The extracted figures come from `signoff run -j 2 signoff/bias.toml`
on commit 9962404 and the schematic ones from `signoff sim -j 2 signoff/bias.toml bias_start
--corner tt,ss_cold,ff_hot --schematic` on commit 0b847d9, whose netlist is the same. The
schematic has no wire estimates any more.

The block benches that hold the bias were run at tt with the bias extracted, from a scratch
configuration that includes `signoff/rto_sdm.toml` and adds the bias's layout (`signoff sim -j 1
build/with_bias.toml BENCH --corner tt` on commit 9962404), and with the bias as its schematic
(`signoff sim -j 1 signoff/rto_sdm.toml BENCH --corner tt` on commit 0b847d9). ota1_core, rto_dac
and the level shifter are extracted in both.

| Figure at tt | bias schematic | bias extracted |
|---|---|---|
| dac_isi isi_pct, % | 0.01023 | 0.00949 |
| dac_isi isi0_pct, % | 0.01862 | 0.01920 |
| dac_isi fs_v, V | 0.49992 | 0.49991 |
| ota1_loop pm_deg | 66.16 | 66.14 |
| ota1_loop ugb_mhz | 6.603 | 6.609 |
| ota1_loop cm_pm_deg | 98.60 | 98.61 |
| ota2_loop pm_deg | 70.84 | 70.83 |
| ota2_loop cm_pm_deg | 101.68 | 101.69 |
| power_down pd_ua | 0.09173 | 0.09186 |
| bias_start settle_us | 10.01 | 10.05 |

The whole-circuit run time with the bias extracted has not been measured here.
