# ota1 common-mode margin at ss_cold

To raise the DC gain towards 55 dB we lengthened the stage-1 loads and the stage-2 devices to l=2 (w=32 and w=48) and doubled the stage-1 sense resistors to 2 MΩ. The load gates then held about 0.8 pF against 2 × 200 fF of bypass on the sense node, so the sense divider put a pole and zero pair just below the crossing of the stage-1 common-mode loop. At ss_cold that loop had 34 degrees of margin and the output CMFB loop, which shares stage 2 and the Miller capacitors with it, had 43 degrees (limit 45).

We raised the bypass capacitors to 500 fF each and the Miller capacitors from 1.2 pF to 1.6 pF. The common-mode margins at ss_cold rose to 63 and 67 degrees, with the differential margin at 66 degrees and the unity-gain frequency at 4.9 MHz. After the later changes (35 kΩ nulling, 3 MΩ sense) they stand at 74 and 71 degrees.
