* Tow-Thomas loop with transistor quads and ideal op-amps, tt corner
* ==============================================================================
* filter_tt.sp   finite-gain filter at the tt corner
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.temp 27
.param vdd = 3.3  cap = 40p

.include filter.inc

.end
