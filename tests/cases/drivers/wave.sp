* lpflow_clkbufkapwr_4 waveform testbench
* The models and the kit's cell netlist are not included here. The test places
* them after the title line, so the deck carries no machine path.

* Corner tt_025C_1v80 (25 C, 1.8 V)
.temp 25

* Supplies
vkapwr kapwr 0 1.8
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0

* The input ramps from 200 ps to 366.667 ps (100 ps from 20% to 80%), so it
* crosses 50% at 283.333 ps. The far end carries 200 fF behind 700 ohm.
vin in 0 pwl(0 0 200p 0 366.667p 1.8)
xdut in kapwr vgnd vnb vpb vpwr out sky130_fd_sc_hd__lpflow_clkbufkapwr_4
rv out far 700
cl far 0 200f

.control
tran 1p 4n
meas tran tin when v(in)=0.9 cross=1
meas tran at05 find v(far) at=0.783333n
meas tran at10 find v(far) at=1.283333n
meas tran at15 find v(far) at=1.783333n
echo tin = $&tin
echo at05 = $&at05
echo at10 = $&at10
echo at15 = $&at15
.endc
.end
