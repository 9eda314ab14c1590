# Common-mode loop broken at the wrong place

The first ota1_loop deck broke the common-mode loop at the OTA's output pins, as it does for the differential loop. The output CMFB sense resistors are inside the OTA, so that break only opened the path through C1 and the input pair's common-mode rejection. The measured loop gain never reached unity and the deck printed nothing.

The OTAs are now written as a core cell (ota1_core, ota2_core) whose two common-mode sense nodes and the gates they drive are separate ports, and ota1 and ota2 tie them. The benches keep the differential loop on ota1 or ota2 itself and break both common-mode loops, one at a time, on a second copy of the core with the same network. The drawn leaf is ota1_core itself, so once it is extracted both copies in the bench, the one inside ota1 and the one with the breaks, are the extraction, and the common-mode figures come from the layout like the differential ones.
