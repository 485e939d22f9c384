* elcouple netlist check with a measurement outside its sweep: @TITLE@
va a 0 0
rload a 0 1k

.control
dc va 0 1 0.5
meas dc xlow find v(a) at=0
meas dc xhigh find v(a) at=2
echo xlow = $&xlow
echo xhigh = $&xhigh
.endc
.end
