* lpflow_lsbuf_lh_isowell_4 level-shifter testbench
* The models and the extracted cell netlist are not included here. The test places
* them after the title line, so the deck carries no machine path.

* Corner tt_025C_1v80_lowlv_1v20 (25 C, VPWR 1.8 V, LOWLVPWR 1.2 V)
.temp 25

* Supplies
vlv lv 0 1.2
vhv hv 0 1.8
vgnd gnd_rail 0 0

* Input edges
* Each ramp runs from 100 ps to 266.667 ps between 0 and 1.2 V (100 ps from 20% to 80%),
* so it crosses 0.6 V at 183.333 ps.
va_r in_r 0 pwl(0 0 100p 0 266.667p 1.2)
va_f in_f 0 pwl(0 1.2 100p 1.2 266.667p 0)

* Cells, connected to the ports A LOWLVPWR VGND VNB VPB VPWR X of the extraction's .subckt line
xrise in_r lv gnd_rail gnd_rail hv hv out_r sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
xfall in_f lv gnd_rail gnd_rail hv hv out_f sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
cl_r out_r 0 10f
cl_f out_f 0 10f

.tran 1p 1.5n

* Measure the input at 0.6 V and X at 0.9 V
.measure tran tin_r when v(in_r)=0.6 cross=1
.measure tran tout_r when v(out_r)=0.9 rise=1
.measure tran tin_f when v(in_f)=0.6 cross=1
.measure tran tout_f when v(out_f)=0.9 fall=1
.measure tran rise_delay param='tout_r-tin_r'
.measure tran fall_delay param='tout_f-tin_f'

* Read X high after the rising edge and before the falling one
.measure tran high_r find v(out_r) at=1.4n
.measure tran high_f find v(out_f) at=100p
.measure tran low_r find v(out_r) at=100p
.measure tran low_f find v(out_f) at=1.4n

.end
