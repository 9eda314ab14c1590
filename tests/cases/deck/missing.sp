Include of a file that is not there
.include levels/absent.spice
.end
