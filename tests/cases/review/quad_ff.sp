* czarnul_quad_f0 conductance at w0*C, ff corner
* ==============================================================================
* quad_ff.sp   quad conductances at the ff corner
* ==============================================================================

.lib cornerMOShv.lib mos_ff
.temp -40
.param vdd = 3.6  cap = 36p

.include quad.inc

.end
