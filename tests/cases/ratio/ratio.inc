* ==============================================================================
* ratio.inc   f0 and Q quad differential conductances
* ==============================================================================

.include czarnul_quad_f0.spice
.include czarnul_quad_q.spice

.param vcm = 0.75  vc2 = 2.05
.csparam vcm_set = {vcm}
.csparam vc2_set = {vc2}

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

VCM   cm     0     {vcm}
VC2   vc2    0     {vc2}
VC1   vc1    0     {vc2 + 0.5}

* ------------------------------------------------------------------------------
* Quads
* ------------------------------------------------------------------------------

* 1 V differential across INP and INN, outputs held at VCM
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

let point_500mv = vc2_set + 0.5
let point_1000mv = vc2_set + 1.0
set point_500mv = $&point_500mv
set point_1000mv = $&point_1000mv

* VC1 = VC2 + 0.5 V
alter vc1 dc = $point_500mv
ac lin 1 1k 1k
let vcm_v = vcm_set
let vc2_v = vc2_set
let vc1_v_500mv = $point_500mv
let g_f0_us_500mv = real(i(vfop) - i(vfon))*1e6
let g_q_us_500mv = real(i(vqop) - i(vqon))*1e6
print vcm_v vc2_v vc1_v_500mv g_f0_us_500mv g_q_us_500mv

* VC1 = VC2 + 1.0 V
alter vc1 dc = $point_1000mv
ac lin 1 1k 1k
let vc1_v_1000mv = $point_1000mv
let g_f0_us_1000mv = real(i(vfop) - i(vfon))*1e6
let g_q_us_1000mv = real(i(vqop) - i(vqon))*1e6
print vc1_v_1000mv g_f0_us_1000mv g_q_us_1000mv
.endc
