* elcouple several aggressors: @TITLE@
@PRELUDE@
.include "@NETLIST@"
.param @PARAMS@

* supplies and stimulus
@SOURCES@

* cell, victim net and aggressor ramps
@INSTANCE@
rnet @OUT@ far @RV@
cnet far 0 @CV@
@AGGRESSORS@

.control
* quiet run: every aggressor holds its level
reset
tran @STEP@ @STOP@
meas tran tin when v(@IN@)=@VIN@ cross=1
meas tran tfirst when v(far)=@VFIRST@ @DIR@=1
meas tran tsecond when v(far)=@VSECOND@ @DIR@=1
meas tran tmid when v(far)=@VMID@ @DIR@=1
let tstart = tfirst - @SFIRST@ * (tsecond - tfirst) / (@SSECOND@ - @SFIRST@)
echo quiet_tin = $&tin
echo quiet_start = $&tstart
echo quiet_mid = $&tmid
set startat = $&tstart
@CASES@
.endc
.end
