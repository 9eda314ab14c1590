# Rd1 taken again from the drawn DAC's pulse area

Rd1 sets the full scale from the first DAC's pulse area at tt. The power-down gating, the wells
on vrefp and then the drawn DAC each moved that area. `dac_isi` at tt gave a full scale of
0.4990 V on the landed design (commit 869a87e), 0.49889 V with power-down and the wells on vrefp
(commit f33166b) and 0.49777 V with the drawn DAC (commit 0c2f00e merged, bench with its initial
condition). The last is 0.45 % low, past the 0.1 % at which we take Rd1 again.

Rd1 is now 0.45 % shorter, l = 278.77 um (about 278.5k at tt) in integrator1 and in the copies
that the ota1_loop and level_shifter benches and the comparator-delay block run keep of it. With
it, `signoff sim -j 1 signoff/rto_sdm.toml dac_isi --corner tt` gives a full scale of 0.49992 V.

The drawn DAC costs more at ss_cold (1.04 % against 0.22 % at tt), where its slower drivers cut
the pulse short, so the full scale spreads over the corners a little more than before. A full
scale 1 % off moves the mean at +0.25 FS by 0.25 % FS, well inside the 1 % FS of the dc_mean rows,
and the model takes each corner's own pulse area.
