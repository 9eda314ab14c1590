* Cells as signoff supplies them
.subckt leaf a b
r1 a b 1k
.ends leaf
.subckt core a b
r1 a b 2k
.ends core
