# The ratio strap in the whole-circuit run

When the decimator gained its ratio128 input, `sdm_dc` first drove it like pd: a 0 V source
through 500 Ω onto a node of its own, bridged to the decimator by the same adc_bridge as
clk_dig, reset and pd. At ratio 64 the decimator's words depend only on the bits, so the run
should have given the words of the 19-bit decimator. It did not. On the same machine at tt the
weighted mean error stayed at 0.2747 % FS, but the last full word came out at 163487 against
163485 (0.2693 against 0.2708 % FS), and words 2 to 4 differed by 1 to 2 counts.

The bits themselves had moved. The run took 80,227 accepted time points against 80,252, and 22
of the 384 bits differed from bit 210 on, in short groups that each keep their count of ones
(bits moved by a cycle or two), which the triangular window hardly sees. The extra node and
source change the matrix, and with the deck's reltol of 1e-3 and 10 ns step that is enough to
shift a decision here and there. It says nothing about the circuit.

The strap is now tied to vss at the bridge's input, so the analog circuit has no new node. The
run then wrote a waveform file byte for byte equal to that of commit f5da5cd, with the same
80,252 time points and the same five words (25010, 133893, 163491, 163495, 163485), so the last
full word is 163485 (0.2708 % FS) as before. Both runs were `signoff sim -j 1 --out
build/sdm-tt signoff/rto_sdm.toml sdm_dc --corner tt`, the one on commit f5da5cd in a scratch
clone.
