* lpflow_isobufsrc_8 and lpflow_clkbufkapwr_4 output slew at the ss sizing clip
* The test fills in @PDK_ROOT@ and runs the deck with the kit's own spinit as
* .spiceinit, so the deck carries no machine path.

* Models of the kit's ss section and its cell netlist
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_bjt.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_diodes.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_resistors.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_capacitors.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/corners/ss.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice"
.include "@PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* Corner ss_100C_1v60 (100 C, 1.6 V)
.temp 100

* Supplies
vvpwr vpwr 0 1.6
vkapwr kapwr 0 1.6
vvpb vpb 0 1.6
vvgnd vgnd 0 0
vvnb vnb 0 0
vsleep sleep 0 0

* Inputs
* Each ramp runs 166.667 ps from 200 ps, so 100 ps from 20% to 80% of 1.6 V.
vrise arise 0 pwl(0 0 200p 0 366.667p 1.6)
vfall afall 0 pwl(0 1.6 200p 1.6 366.667p 0)

* lpflow_isobufsrc_8 rising and falling into its 396.202 fF clip, and rising into twice it
xisor arise sleep vgnd vnb vpb vpwr isor sky130_fd_sc_hd__lpflow_isobufsrc_8
ciso_r isor 0 396.202f
xisof afall sleep vgnd vnb vpb vpwr isof sky130_fd_sc_hd__lpflow_isobufsrc_8
ciso_f isof 0 396.202f
xisod arise sleep vgnd vnb vpb vpwr isod sky130_fd_sc_hd__lpflow_isobufsrc_8
ciso_d isod 0 792.404f

* lpflow_clkbufkapwr_4 the same at its 415.296 fF clip
xkapr arise kapwr vgnd vnb vpb vpwr kapr sky130_fd_sc_hd__lpflow_clkbufkapwr_4
ckap_r kapr 0 415.296f
xkapf afall kapwr vgnd vnb vpb vpwr kapf sky130_fd_sc_hd__lpflow_clkbufkapwr_4
ckap_f kapf 0 415.296f
xkapd arise kapwr vgnd vnb vpb vpwr kapd sky130_fd_sc_hd__lpflow_clkbufkapwr_4
ckap_d kapd 0 830.592f

.control
set num_threads=1
tran 5p 5n

* Slew from 20% to 80% of VDD (0.32 V and 1.28 V)
meas tran iso_rise_low when v(isor)=0.32 rise=1
meas tran iso_rise_high when v(isor)=1.28 rise=1
meas tran iso_fall_high when v(isof)=1.28 fall=1
meas tran iso_fall_low when v(isof)=0.32 fall=1
meas tran iso_double_low when v(isod)=0.32 rise=1
meas tran iso_double_high when v(isod)=1.28 rise=1
meas tran kap_rise_low when v(kapr)=0.32 rise=1
meas tran kap_rise_high when v(kapr)=1.28 rise=1
meas tran kap_fall_high when v(kapf)=1.28 fall=1
meas tran kap_fall_low when v(kapf)=0.32 fall=1
meas tran kap_double_low when v(kapd)=0.32 rise=1
meas tran kap_double_high when v(kapd)=1.28 rise=1
let iso_rise = iso_rise_high - iso_rise_low
let iso_fall = iso_fall_low - iso_fall_high
let iso_double = iso_double_high - iso_double_low
let kap_rise = kap_rise_high - kap_rise_low
let kap_fall = kap_fall_low - kap_fall_high
let kap_double = kap_double_high - kap_double_low
echo iso_rise = $&iso_rise
echo iso_fall = $&iso_fall
echo iso_double = $&iso_double
echo kap_rise = $&kap_rise
echo kap_fall = $&kap_fall
echo kap_double = $&kap_double
.endc
.end
