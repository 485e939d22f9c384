* lpflow_clkbufkapwr_4 decoupled testbench at the two slew loads
* The models, the kit's cell netlist and the two loads (.param cfirst and clast) are not
* given here. The test places them after the title line, so the deck carries no machine path.

* Corner tt_025C_1v80 (25 C, 1.8 V)
.temp 25

* Supplies
vkapwr kapwr 0 1.8
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0

* Timing
* The input ramps from 200 ps to 366.667 ps (100 ps from 20% to 80%), so it
* crosses 50% at 283.333 ps. Both cells share the input.
vin in 0 pwl(0 0 200p 0 366.667p 1.8)

* Rising victim driving Rv into the load of its first slew threshold
xfirst in kapwr vgnd vnb vpb vpwr out_first sky130_fd_sc_hd__lpflow_clkbufkapwr_4
rv_first out_first far_first 700
c_first far_first 0 {cfirst}

* Rising victim driving Rv into the load of its last slew threshold
xlast in kapwr vgnd vnb vpb vpwr out_last sky130_fd_sc_hd__lpflow_clkbufkapwr_4
rv_last out_last far_last 700
c_last far_last 0 {clast}

.tran 0.5p 3n

* Measure the crossings at 20% and 80% of 1.8 V on both far nodes
.measure tran tin when v(in)=0.9 cross=1
.measure tran low_first when v(far_first)=0.36 rise=1
.measure tran high_first when v(far_first)=1.44 rise=1
.measure tran low_last when v(far_last)=0.36 rise=1
.measure tran high_last when v(far_last)=1.44 rise=1

* Print the slew from the 20% crossing at the first load to the 80% crossing at the last
.measure tran slew param='high_last-low_first'

.end
