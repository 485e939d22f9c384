* lpflow_isobufsrc_8 holding resistance at both output levels
* The test fills in @PDK_ROOT@ and runs the deck with the kit's own spinit as
* .spiceinit, so the deck carries no machine path.

* Models of the kit's tt section and its cell netlist
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_bjt.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_diodes.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_resistors.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_capacitors.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/corners/tt.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice"
.include "@PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* Corner tt_025C_1v80 (25 C, 1.8 V)
.temp 25

* Supplies
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
vsleep sleep 0 0

* X held low, with A settled low
val al 0 0
xlow al sleep vgnd vnb vpb vpwr xl sky130_fd_sc_hd__lpflow_isobufsrc_8
iforcel 0 xl dc 0

* X held high, with A settled high
vah ah 0 1.8
xhigh ah sleep vgnd vnb vpb vpwr xh sky130_fd_sc_hd__lpflow_isobufsrc_8
iforceh 0 xh dc 0

* Converge far below the few mV that the test current moves X
.options reltol=1e-6 vntol=1e-10 abstol=1e-15

.control
set num_threads=1

* Read X against its rail with no current, then with 4 uA pushed in and pulled out
* Reading the offset from the rail keeps six digits of the few mV change.
op
let low_rest = v(xl) - v(vgnd)
let high_rest = v(xh) - v(vpwr)
echo low_rest = $&low_rest
echo high_rest = $&high_rest

alter iforcel dc = 4e-6
alter iforceh dc = 4e-6
op
let low_in = v(xl) - v(vgnd)
let high_in = v(xh) - v(vpwr)
echo low_in = $&low_in
echo high_in = $&high_in

alter iforcel dc = -4e-6
alter iforceh dc = -4e-6
op
let low_out = v(xl) - v(vgnd)
let high_out = v(xh) - v(vpwr)
echo low_out = $&low_out
echo high_out = $&high_out
.endc
.end
