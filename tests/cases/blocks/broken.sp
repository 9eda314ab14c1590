Deck whose measurement names a vector that does not exist
v1 a 0 1
r1 a 0 1k
.control
op
let current = i(vmissing)
echo "current_a = $&current"
.endc
.end
