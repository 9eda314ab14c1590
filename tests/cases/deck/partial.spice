* A leaf beside a subcircuit of its own
.subckt leaf a b
r1 a b 1k
.ends leaf
.subckt spare a b
r1 a b 3k
.ends spare
