RC step whose session is killed after its first result
V1 in 0 pwl(0 0 1n 0 1.1n 1)
R1 in out 1k
C1 out 0 1p
.control
tran 10p 10n
meas tran t50 when v(out)=0.5 rise=1
echo t50 = $&t50
shell sh @KILLER@
echo after = 1
.endc
.end
