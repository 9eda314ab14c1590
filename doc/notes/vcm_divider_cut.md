# vcm pulled up at ss_cold by the divider's power-down switch

The first cut of power-down put a minimum nfet_01v8 (w = 0.42, l = 0.15) in series with the
vcm divider at its vrefn end, gated by pdb. Its source sits at vrefn (0.1 V) and its gate at
vdd, so at ss_cold it sees only 0.8 V against a standard threshold near that, and it conducted
like a few hundred kilohms beside the divider's 1.5 Mohm halves. vcm rose from 0.450 to
0.478 V at ss_cold, with tt and ff_hot unaffected. The loop benches still gave their figures,
because they judge the outputs against vcm itself, but `make input-cm` (sdm_dc at ss_cold with
the input common mode at 0.40 V, commit 6906ae4) gave no value: its post found vcm 28 mV off
the references' midpoint when the window opened.

The switch is now an nfet_01v8_lvt of w = 2. `signoff sim -j 1 signoff/rto_sdm.toml bias_start
--corner CORNER` prints vcm_v = 0.4501, 0.4504 and 0.4501 V at tt, ss_cold and ff_hot.
