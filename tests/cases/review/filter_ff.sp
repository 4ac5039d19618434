* Tow-Thomas loop with transistor quads and ideal op-amps, ff corner
* ==============================================================================
* filter_ff.sp   finite-gain filter at the ff corner
* ==============================================================================

.lib cornerMOShv.lib mos_ff
.temp -40
.param vdd = 3.6  cap = 36p

.include filter.inc

.end
