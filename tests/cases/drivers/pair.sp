* two driven nets coupled over 840 um of met2 testbench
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

* Net 1: lpflow_isobufsrc_8 falling, input from 300 ps to 466.667 ps (50% at 383.333 ps)
vin1 in1 0 pwl(0 1.8 300p 1.8 466.667p 0)
vsleep1 sleep1 0 0
x1 in1 sleep1 vgnd vnb vpb vpwr out1 sky130_fd_sc_hd__lpflow_isobufsrc_8
r1 out1 far1 750
c1 far1 0 94.8553f

* Net 2: lpflow_clkbufkapwr_4 rising 250 ps later, input from 550 ps to 716.667 ps
vin2 in2 0 pwl(0 0 550p 0 716.667p 1.8)
x2 in2 kapwr vgnd vnb vpb vpwr out2 sky130_fd_sc_hd__lpflow_clkbufkapwr_4
r2 out2 far2 750
c2 far2 0 94.8553f

* Coupling between the far ends
cx far1 far2 87.7691f

.control
tran 1p 5n
meas tran tin1 when v(in1)=0.9 cross=1
meas tran tin2 when v(in2)=0.9 cross=1
meas tran mid1 when v(far1)=0.9 cross=last
meas tran mid2 when v(far2)=0.9 cross=last
let delay1 = mid1 - tin1
let delay2 = mid2 - tin2
echo delay1 = $&delay1
echo delay2 = $&delay2
.endc
.end
