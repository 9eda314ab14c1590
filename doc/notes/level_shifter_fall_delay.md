# Level shifter fall delay measured from q

The first cut of the `level_shifter` bench timed each delay from q crossing vdd/2 to out
crossing vdig/2. When the bit falls, the comparator's NAND latch moves qb before q, and the
shifter's pull-down on qb starts the flip, so out could cross vdig/2 before q did. At ss_cold
`fall_ns` came out at -0.039 ns, which says nothing about the shifter and which signoff would
refuse as a figure that meets its maximum only by being negative.

Each delay now starts at whichever of q and qb crosses vdd/2 first. For a rising bit that is
q. For a falling bit it is qb, which gives the longer delay, so the figure can only be more
pessimistic than one timed from q. The run on commit 101deb3 (`signoff sim -j 1 --out
build/ls_ss_cold signoff/rto_sdm.toml level_shifter --corner ss_cold`, schematic) then gave
3.08 ns rising and 6.73 ns falling, and CI on commit 3d325d8 gave the same.
