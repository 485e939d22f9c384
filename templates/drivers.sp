* elcouple nets driven by cells: @TITLE@
@PRELUDE@
.include "@NETLIST@"
.param @PARAMS@

* supplies
@SUPPLIES@

* driver cells, their inputs and side pins
@DRIVERS@

* nets and their couplings
@NETS@

.control
@CASES@
.endc
.end
