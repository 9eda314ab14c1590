A file with one supplied cell and one of its own
.include partial.spice
.end
