Divider in a dc sweep
V1 in 0 0
R1 in out 1k
R2 out 0 3k
.control
dc v1 0 2 0.5
meas dc vout find v(out) at=2
echo vout = $&vout
.endc
.end
