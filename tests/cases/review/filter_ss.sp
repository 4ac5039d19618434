* Tow-Thomas loop with transistor quads and ideal op-amps, ss corner
* ==============================================================================
* filter_ss.sp   finite-gain filter at the ss corner
* ==============================================================================

.lib cornerMOShv.lib mos_ss
.temp 85
.param vdd = 3.0  cap = 44p

.include filter.inc

.end
