# ota1 margin lost to wiring in the first floorplan

The first drawn ota1_core stacked everything in one column: the MIM capacitors at the bottom, the resistor array above them in 124 µm segments, then the three transistor rows. Each row's tracks ran left to a spine of metal3 lines, one a net at 1 µm pitch, and d1p and d1n sat side by side on the spine and in every channel. On the extraction `signoff sim signoff/rto_sdm.toml ota1_loop` gave a phase margin of 56.8 degrees at ff_hot (61.4 on the schematic), a unity-gain frequency of 3.90 MHz at ss_cold (4.69) and a common-mode margin of 56.9 degrees at ss_cold (76.3). The rows still held, but with little to spare.

The extraction showed 41 fF between d1p and d1n and about 150 fF on each of them. The spine ran about 260 µm, because the tall resistor array sat between the capacitor channel and the transistor rows, and every net of the passive parts crossed it. Runs with groups of the extracted capacitors removed showed that the stage-1 nodes, the outputs and the sense nodes each cost a similar share.

We now draw the resistors in 61.74 µm segments, place the capacitors above one shared passive channel with their plates routed down into it, and give a spine line only to nets that join several channels. On the spine d1p and d1n are far apart, each with a quiet net beside it, and the stage-1 and output tracks keep an empty slot to their neighbours. The d1p to d1n coupling fell to 2.7 fF and each stage-1 node to about 112 fF. With the tail still in two fingers, the phase margin at tt came back to 68.5 degrees and the common-mode margin at ss_cold to 63.7 degrees, but the bandwidth at ss_cold stayed at 3.87 MHz. It recovered only once the tail was drawn as one finger (see the note on the tail's finger width). The final extraction gives 62.9 degrees at ff_hot, and 4.20 MHz and 59.3 degrees of common-mode margin at ss_cold.

The first DRC run also failed on the capacitors' own clearances (capm.11 and capm.2b). The via3 that lifts each top plate sat 1 µm from the plate, and it now sits 2 µm away.
