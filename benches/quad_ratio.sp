* quad conductance ratio, czarnul_quad_f0 against czarnul_quad_q
* ==============================================================================
* quad_ratio.sp   f0 to Q quad conductance ratio
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.include ../cells/czarnul_quad_f0.spice
.include ../cells/czarnul_quad_q.spice

* bias of the design point and target Q, line set by lanbiquad.netlist
.param vcm = 0.75  vc2 = 2.08  ratio_target = 10
.csparam ratio_target = {ratio_target}
.csparam vc2_set = {vc2}

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

VCM   cm     0     {vcm}
VC2   vc2    0     {vc2}
VC1   vc1    0     {vc2 + 0.5}

* ------------------------------------------------------------------------------
* Quads, 1 V differential at the inputs, outputs held at VCM
* ------------------------------------------------------------------------------

XF    finp   finn  foutp foutn vc1 vc2 0 czarnul_quad_f0
VFP   finp   cm    dc 0 ac 0.5
VFN   finn   cm    dc 0 ac 0.5 180
VFOP  foutp  cm    dc 0 ac 0
VFON  foutn  cm    dc 0 ac 0

XQ    qinp   qinn  qoutp qoutn vc1 vc2 0 czarnul_quad_q
VQP   qinp   cm    dc 0 ac 0.5
VQN   qinn   cm    dc 0 ac 0.5 180
VQOP  qoutp  cm    dc 0 ac 0
VQON  qoutn  cm    dc 0 ac 0

.control
set num_threads = 1

* VC1 - VC2 = 0.5 V
op
let vcm_v = v(cm)
let vc2_v = v(vc2)
let vc1_500mv_v = v(vc1)
print vcm_v vc2_v vc1_500mv_v
ac lin 1 1k 1k
let g_f0_500mv_us = real(i(vfop) - i(vfon)) * 1e6
let g_q_500mv_us = real(i(vqop) - i(vqon)) * 1e6
let err_500mv_pct = (g_f0_500mv_us / g_q_500mv_us / ratio_target - 1) * 100
print g_f0_500mv_us g_q_500mv_us err_500mv_pct

* VC1 - VC2 = 1.0 V
let vc1_set = vc2_set + 1.0
alter vc1 dc = $&vc1_set
op
let vc1_1000mv_v = v(vc1)
print vc1_1000mv_v
ac lin 1 1k 1k
let g_f0_1000mv_us = real(i(vfop) - i(vfon)) * 1e6
let g_q_1000mv_us = real(i(vqop) - i(vqon)) * 1e6
let err_1000mv_pct = (g_f0_1000mv_us / g_q_1000mv_us / ratio_target - 1) * 100
print g_f0_1000mv_us g_q_1000mv_us err_1000mv_pct
.endc

.end
