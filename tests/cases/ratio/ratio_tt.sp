* f0 and Q quad conductance ratio, tt corner
* ==============================================================================
* ratio_tt.sp   quad conductance ratio at the tt corner
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.temp 27

.include ratio.inc

.end
