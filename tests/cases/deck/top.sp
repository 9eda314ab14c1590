Level above two leaves
.include levels/level.spice
v1 a 0 1
x1 a 0 level
.op
.end
