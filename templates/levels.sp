* elcouple level shifter: @TITLE@
@PRELUDE@
.include "@NETLIST@"

* supplies and input edge
@SOURCES@

* cell and load
@INSTANCE@
cload @OUT@ 0 @LOAD@

.control
tran @STEP@ @STOP@
meas tran tin when v(@IN@)=@VIN@ cross=1
meas tran tmid when v(@OUT@)=@VMID@ @DIR@=1
meas tran before find v(@OUT@) at=@BEFORE@
meas tran after find v(@OUT@) at=@AFTER@
echo tin = $&tin
echo tmid = $&tmid
echo before = $&before
echo after = $&after
.endc
.end
