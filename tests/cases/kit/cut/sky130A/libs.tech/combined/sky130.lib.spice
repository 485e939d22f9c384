* Combined model library cut short inside its first section

.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include continuous/models.spice
