* czarnul_quad_f0 conductance at w0*C, ss corner
* ==============================================================================
* quad_ss.sp   quad conductances at the ss corner
* ==============================================================================

.lib cornerMOShv.lib mos_ss
.temp 85
.param vdd = 3.0  cap = 44p

.include quad.inc

.end
