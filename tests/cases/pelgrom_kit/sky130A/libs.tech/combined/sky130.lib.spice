* written for tests/test_pelgrom.py: a small kit in the form of the sky130A model library
.lib tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include continuous/models.spice
.endl tt

.lib tt_mm
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.include continuous/models.spice
.endl tt_mm
