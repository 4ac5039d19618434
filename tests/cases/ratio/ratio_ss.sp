* f0 and Q quad conductance ratio, ss corner
* ==============================================================================
* ratio_ss.sp   quad conductance ratio at the ss corner
* ==============================================================================

.lib cornerMOShv.lib mos_ss
.temp 85

.include ratio.inc

.end
