* Level above both leaves
.include ../cells/leaf.spice
.include $ROOT/tests/cases/deck/cells/core.spice
.subckt level a b
x1 a m leaf
x2 m b core
.ends level
