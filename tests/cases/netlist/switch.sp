* elcouple netlist switching check: @TITLE@
@PRELUDE@
.include "@NETLIST@"

* supplies and input
vlowlvpwr lowlvpwr 0 @LOWLVPWR@
vvpwr vpwr 0 @VPWR@
va a 0 0

* cell with VGND and VNB at ground and VPB at VPWR
@INSTANCE@

.control
dc va 0 @LOWLVPWR@ 0.05
meas dc xlow find v(x) at=0
meas dc xhigh find v(x) at=@LOWLVPWR@
echo xlow = $&xlow
echo xhigh = $&xhigh
.endc
.end
