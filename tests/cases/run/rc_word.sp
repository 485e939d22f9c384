RC step that prints a word as a result
V1 in 0 pwl(0 0 1n 0 1.1n 1)
R1 in out 1k
C1 out 0 1p
.control
tran 10p 10n
echo delay = fast
.endc
.end
