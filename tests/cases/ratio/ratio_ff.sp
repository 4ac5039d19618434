* f0 and Q quad conductance ratio, ff corner
* ==============================================================================
* ratio_ff.sp   quad conductance ratio at the ff corner
* ==============================================================================

.lib cornerMOShv.lib mos_ff
.temp -40

.include ratio.inc

.end
