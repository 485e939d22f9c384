* elcouple load sweep: @TITLE@
@PRELUDE@
.include "@NETLIST@"
.param cload=@FIRST@

* supplies and stimulus
@SOURCES@

* cell and net
@INSTANCE@
@NET@
cload @PROBE@ 0 {cload}

.control
let index = 0
foreach value @LOADS@
  alterparam cload = $value
  reset
  tran @STEP@ @STOP@
  meas tran tin when v(@IN@)=@VIN@ cross=1
  meas tran tlow when v(@PROBE@)=@VLOW@ @DIR@=1
  meas tran tmid when v(@PROBE@)=@VMID@ @DIR@=1
  meas tran thigh when v(@PROBE@)=@VHIGH@ @DIR@=1
  echo tin_$&index = $&tin
  echo tlow_$&index = $&tlow
  echo tmid_$&index = $&tmid
  echo thigh_$&index = $&thigh
@MORE@
  let index = index + 1
end
.endc
.end
