* lpflow_clkbufkapwr_4 coupled testbench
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

* Timing of every case
* The input ramps from 200 ps to 366.667 ps (100 ps from 20% to 80%), so it
* crosses 50% at 283.333 ps. The aggressor crosses 50% 625 ps later, at 908.333 ps,
* and ramps from 841.667 ps to 975 ps (80 ps from 20% to 80%).

* Rising victim, rising aggressor
vin_rs in_rs 0 pwl(0 0 200p 0 366.667p 1.8)
xrs in_rs kapwr vgnd vnb vpb vpwr out_rs sky130_fd_sc_hd__lpflow_clkbufkapwr_4
rv_rs out_rs far_rs 700
cv_rs far_rs 0 110f
cx_rs far_rs agg_rs 90f
vagg_rs agg_rs 0 pwl(0 0 841.667p 0 975p 1.8)

* Rising victim, falling aggressor
vin_ro in_ro 0 pwl(0 0 200p 0 366.667p 1.8)
xro in_ro kapwr vgnd vnb vpb vpwr out_ro sky130_fd_sc_hd__lpflow_clkbufkapwr_4
rv_ro out_ro far_ro 700
cv_ro far_ro 0 110f
cx_ro far_ro agg_ro 90f
vagg_ro agg_ro 0 pwl(0 1.8 841.667p 1.8 975p 0)

* Falling victim, falling aggressor
vin_fs in_fs 0 pwl(0 1.8 200p 1.8 366.667p 0)
xfs in_fs kapwr vgnd vnb vpb vpwr out_fs sky130_fd_sc_hd__lpflow_clkbufkapwr_4
rv_fs out_fs far_fs 700
cv_fs far_fs 0 110f
cx_fs far_fs agg_fs 90f
vagg_fs agg_fs 0 pwl(0 1.8 841.667p 1.8 975p 0)

* Falling victim, rising aggressor
vin_fo in_fo 0 pwl(0 1.8 200p 1.8 366.667p 0)
xfo in_fo kapwr vgnd vnb vpb vpwr out_fo sky130_fd_sc_hd__lpflow_clkbufkapwr_4
rv_fo out_fo far_fo 700
cv_fo far_fo 0 110f
cx_fo far_fo agg_fo 90f
vagg_fo agg_fo 0 pwl(0 0 841.667p 0 975p 1.8)

.tran 0.5p 3n

* Measure the crossings at 50% of 1.8 V
.measure tran tin_rs when v(in_rs)=0.9 cross=1
.measure tran first_rs when v(far_rs)=0.9 cross=1
.measure tran last_rs when v(far_rs)=0.9 cross=last
.measure tran tin_ro when v(in_ro)=0.9 cross=1
.measure tran first_ro when v(far_ro)=0.9 cross=1
.measure tran last_ro when v(far_ro)=0.9 cross=last
.measure tran tin_fs when v(in_fs)=0.9 cross=1
.measure tran first_fs when v(far_fs)=0.9 cross=1
.measure tran last_fs when v(far_fs)=0.9 cross=last
.measure tran tin_fo when v(in_fo)=0.9 cross=1
.measure tran first_fo when v(far_fo)=0.9 cross=1
.measure tran last_fo when v(far_fo)=0.9 cross=last

* Print the delays to the first and the last crossing
.measure tran first_delay_rs param='first_rs-tin_rs'
.measure tran delay_rs param='last_rs-tin_rs'
.measure tran first_delay_ro param='first_ro-tin_ro'
.measure tran delay_ro param='last_ro-tin_ro'
.measure tran first_delay_fs param='first_fs-tin_fs'
.measure tran delay_fs param='last_fs-tin_fs'
.measure tran first_delay_fo param='first_fo-tin_fo'
.measure tran delay_fo param='last_fo-tin_fo'

* Measure the first and last crossings of 20% and 80% of 1.8 V
.measure tran firstlow_rs when v(far_rs)=0.36 cross=1
.measure tran lastlow_rs when v(far_rs)=0.36 cross=last
.measure tran firsthigh_rs when v(far_rs)=1.44 cross=1
.measure tran lasthigh_rs when v(far_rs)=1.44 cross=last
.measure tran firstlow_ro when v(far_ro)=0.36 cross=1
.measure tran lastlow_ro when v(far_ro)=0.36 cross=last
.measure tran firsthigh_ro when v(far_ro)=1.44 cross=1
.measure tran lasthigh_ro when v(far_ro)=1.44 cross=last
.measure tran firstlow_fs when v(far_fs)=0.36 cross=1
.measure tran lastlow_fs when v(far_fs)=0.36 cross=last
.measure tran firsthigh_fs when v(far_fs)=1.44 cross=1
.measure tran lasthigh_fs when v(far_fs)=1.44 cross=last
.measure tran firstlow_fo when v(far_fo)=0.36 cross=1
.measure tran lastlow_fo when v(far_fo)=0.36 cross=last
.measure tran firsthigh_fo when v(far_fo)=1.44 cross=1
.measure tran lasthigh_fo when v(far_fo)=1.44 cross=last

* Print the slews between the last crossings, and between the first ones, in the order
* that the victim crosses its thresholds
.measure tran slew_rs param='lasthigh_rs-lastlow_rs'
.measure tran first_slew_rs param='firsthigh_rs-firstlow_rs'
.measure tran slew_ro param='lasthigh_ro-lastlow_ro'
.measure tran first_slew_ro param='firsthigh_ro-firstlow_ro'
.measure tran slew_fs param='lastlow_fs-lasthigh_fs'
.measure tran first_slew_fs param='firstlow_fs-firsthigh_fs'
.measure tran slew_fo param='lastlow_fo-lasthigh_fo'
.measure tran first_slew_fo param='firstlow_fo-firsthigh_fo'

.end
