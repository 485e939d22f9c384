RC step with a given transient
V1 in 0 pwl(0 0 1n 0 1.1n 1)
R1 in out 1k
C1 out 0 1p
.control
tran @STEP@ @STOP@
meas tran t50 when v(out)=0.5 rise=1
echo t50 = $&t50
.endc
.end
