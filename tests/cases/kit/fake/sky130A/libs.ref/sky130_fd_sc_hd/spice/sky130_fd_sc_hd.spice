* Small cell netlist for the kit reader tests

.subckt sky130_fd_sc_hd__split_1 A B VGND VNB
* comment inside the port list
+ VPB VPWR
+ Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.SUBCKT sky130_fd_sc_hd__upper_1 A VGND Y
.ends

.subckt sky130_fd_sc_hd__params_1 A Y VGND w=1 l=2
.ends

.subckt sky130_fd_sc_hd__twice_1 A Y
.ends

.subckt sky130_fd_sc_hd__twice_1 Y A
.ends

.subckt sky130_fd_sc_hd__split_1x Q
.ends
