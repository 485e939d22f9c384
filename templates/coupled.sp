* elcouple coupled arrival sweep: @TITLE@
@PRELUDE@
.include "@NETLIST@"
.param astart=@FIRST@ afull=@AFULL@ afinal=@AFROM@

* supplies and stimulus
@SOURCES@

* cell, victim net and aggressor ramp
@INSTANCE@
rnet @OUT@ far @RV@
cnet far 0 @CV@
cx far agg @CX@
vagg agg 0 pwl(0 @AFROM@ {astart} @AFROM@ {astart+afull} {afinal})

.control
let index = 0

* quiet run: the aggressor holds its start level
alterparam afinal = @AFROM@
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

* arrival sweep
alterparam afinal = @ATO@
foreach value @STARTS@
  alterparam astart = $value
  reset
  tran @STEP@ @STOP@
  meas tran tin when v(@IN@)=@VIN@ cross=1
  meas tran vstart find v(far) at=$startat
  meas tran firstlow when v(far)=@VLOW@ cross=1
  meas tran lastlow when v(far)=@VLOW@ cross=last
  meas tran firstmid when v(far)=@VMID@ cross=1
  meas tran lastmid when v(far)=@VMID@ cross=last
  meas tran firsthigh when v(far)=@VHIGH@ cross=1
  meas tran lasthigh when v(far)=@VHIGH@ cross=last
  echo tin_$&index = $&tin
  echo vstart_$&index = $&vstart
  echo firstlow_$&index = $&firstlow
  echo lastlow_$&index = $&lastlow
  echo firstmid_$&index = $&firstmid
  echo lastmid_$&index = $&lastmid
  echo firsthigh_$&index = $&firsthigh
  echo lasthigh_$&index = $&lasthigh
  let index = index + 1
end
.endc
.end
