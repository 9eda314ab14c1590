A leaf defined again in the deck
.include levels/level.spice
.subckt leaf a b
r1 a b 1k
.ends leaf
.end
