* Combined model library with a garbled line in its first section

.lib tt
.param MC_MM_SWITCH=0
.include continuous/models.spice
.include "continuous/models.spice
.endl tt
