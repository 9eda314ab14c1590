* Leaf cell with a helper of its own
.subckt core_half a b
r1 a b 1k
.ends core_half
.subckt core a b
x1 a m core_half
x2 m b core_half
.ends core
