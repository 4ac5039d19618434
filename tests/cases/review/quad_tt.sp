* czarnul_quad_f0 conductance at w0*C, tt corner
* ==============================================================================
* quad_tt.sp   quad conductances at the tt corner
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.temp 27
.param vdd = 3.3  cap = 40p

.include quad.inc

.end
