# Run time of the whole-circuit run with the decimator

In `sdm_dc` the decimator's RTL runs in Icarus through ngspice's d_cosim. Its inputs (clk_dig,
reset and the bit) reach it through adc_bridge instances, and its outputs stay event nodes.

Our first version bridged word and valid back to analog nodes with 20 dac_bridge outputs and
added the word up in a behavioural source, so that wrdata could write it. The 384-cycle run at tt
then did not finish within the bench's 15 minutes, and signoff stopped it. We timed 40-cycle runs
at tt, two at a time, to find the cause.

| Deck (40 cycles, tt) | Rows written | Wall time |
|---|---|---|
| without the decimator | 20,509 | 94.5 s |
| decimator, word and valid bridged to analog | 25,344 | 123 s |
| decimator, word and valid left as events | 25,332 | 95.8 s |

The event-driven nodes add about a quarter more time steps, mostly around the clock and phi
edges, but those steps cost little. The analog outputs of the bridges cost the time. The command
was `signoff sim --out build/speed/NAME CONFIG BENCH --corner tt --at cycles=40` on scratch copies
of the deck.

The fix was to leave word and valid as events and write them with ngspice's `eprvcd` into
`sdm_dc_word.vcd`, which the post reads. The 384-cycle run `signoff sim --out build/dec
signoff/rto_sdm.toml sdm_dc --corner tt` then took 12 min 12 s (238,934 rows) on 2026-12-22,
against 10 to 11 minutes before the decimator was added, and gave `word_error_pct_fs` = 0.2151
(word 163558 after the 320th edge from reset). The weighted mean's error came out at 0.2075 % FS
in the same run, against 0.232 % FS in the README's table. The bridges draw no current from q, so
the analog circuit is unchanged, and we put the difference down to the changed time steps, which
move the bit pattern slightly.
