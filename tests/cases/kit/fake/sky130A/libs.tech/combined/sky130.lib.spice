* Small combined model library for the kit reader tests

* Nested sections
.lib tt
.param alpha=1
.param beta=2
+ gamma=3
.include continuous/models.spice
.lib "nested/inner.lib.spice" inner_tt
.include 'corners/tt.spice'
.endl tt

.lib deep
.lib nested/inner.lib.spice outer
.endl deep

* Faulty sections
.lib missing_include
.include continuous/absent.spice
.endl missing_include

.lib missing_library
.lib nested/absent.lib.spice tt
.endl missing_library

.lib garbled
.param alpha=1
.model nfet nmos
.endl garbled

.lib wrong_end
.param alpha=1
.endl ss

.lib loop
.lib sky130.lib.spice loop
.endl loop

.lib empty
.endl empty

.lib cut
.param alpha=1
.include continuous/models.spice
