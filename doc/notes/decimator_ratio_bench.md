# Ratio change in the decimator's bench

The first cut of the two-ratio `decimator_sim` set the next segment's ratio in the last cycle of
reset or pd, meaning to show that a change made as late as possible still works. That cycle
ends at the release, so the decimator never saw the new value on an edge with reset asserted.
It loads ratio128 only while held, so the first segment ran with the ratio still unknown and
sent no word at all, and every later segment ran at the ratio of the one before. The bench
reported 608 failures and 0 unknown outputs (no X reaches word or valid, because an unknown
frame end never asserts valid).

The bench now sets the ratio one cycle ahead of the release, so the decimator sees it on the
last held edge only, and ratio128 starts unknown so that the first reset must load it. On
commit 75ce8e8 the bench gave 0 failures and 0 unknown outputs. Three changes to the RTL on a
scratch copy then each failed it: loading the ratio under reset only (48 failures, from the
changes under pd), a 21-bit word (77 failures, every full word of all ones at ratio 128), and
the ratio ignored (864 failures).
