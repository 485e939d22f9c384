* lpflow_clkbufkapwr_4 victim with two aggressors testbench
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

* Rising victim, input from 100 ps to 266.667 ps (50% at 183.333 ps)
vin in 0 pwl(0 0 100p 0 266.667p 1.8)
xdut in kapwr vgnd vnb vpb vpwr out sky130_fd_sc_hd__lpflow_clkbufkapwr_4
rv out far 300
cv far 0 20f

* Left aggressor rises with the victim from 383.333 ps to 550 ps
cleft far left 40f
vleft left 0 pwl(0 0 383.333p 0 550p 1.8)

* Right aggressor falls against it from 433.333 ps to 516.667 ps
cright far right 30f
vright right 0 pwl(0 1.8 433.333p 1.8 516.667p 0)

.control
tran 1p 4n
meas tran tin when v(in)=0.9 cross=1
meas tran mid when v(far)=0.9 cross=last
let delay = mid - tin
echo delay = $&delay
.endc
.end
