Divider at its operating point
V1 in 0 1
R1 in out 1k
R2 out 0 3k
.control
op
let vout = v(out)
echo vout = $&vout
.endc
.end
