RC step for the run tests
V1 in 0 pwl(0 0 1n 0 1.1n 1)
R1 in out @RESISTANCE@
C1 out 0 1p
.control
tran 10p 10n
meas tran t50 when v(out)=0.5 rise=1
meas tran t20 when v(out)=0.2 rise=1
meas tran t80 when v(out)=0.8 rise=1
let slew = t80 - t20
echo t50 = $&t50
echo slew = $&slew
.endc
.end
