* Inner library
.lib inner_tt
.param delta=4
.include ../continuous/inner_models.spice
.endl inner_tt

.lib outer
.lib ../sky130.lib.spice tt
.endl outer
