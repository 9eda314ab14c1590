# Memory in the DAC's NOR drivers

The nfet switch gates come from NOR gates of phib and the bit. In the first cut the phib pfet sat
at vdd and the bit's pfet next to the output. While phi is low and the bit is 0, the node between
the two pfets can only discharge towards the low output through the bit's pfet, which stops near
its threshold and then creeps down in weak inversion. How far it had crept depended on whether the
bit had been 1 (node recently at vdd) or 0 in the last period, so the nfet switch turned on a
little earlier or later and the pulse area remembered the previous bit. At ss_cold the inner node
stood at 0.50 V when phi rose after a change of bit and at 0.41 V after a repeated bit. With the ideal stand-in
OTA this showed as 0.028 % of isi_pct at ss_cold, where the creep is slowest.

The pair is now swapped, with the bit's pfet at vdd. Once the bit is 0, that pfet charges the
inner node to vdd well before phi rises, so every pulse starts from the same state. The same
bench then gives 0.012 % at ss_cold. The NAND drivers already had the phi device next to the output
and the bit device at vss, which is the history-free order.
