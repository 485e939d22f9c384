* elcouple holding resistance: @TITLE@
@PRELUDE@
.include "@NETLIST@"

* supplies, and the input at its level before the edge
@SOURCES@

* cell with a test current into its output
@INSTANCE@
iprobe 0 @OUT@ dc 0

.control
dc iprobe @SWEEPLOW@ @SWEEPHIGH@ @ISTEP@
meas dc vlow find v(@OUT@) at=@ILOW@
meas dc vhigh find v(@OUT@) at=@IHIGH@
echo vlow = $&vlow
echo vhigh = $&vhigh
.endc
.end
