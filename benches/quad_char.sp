* Czarnul quad characterisation, czarnul_quad_f0 and czarnul_quad_q
* ==============================================================================
* quad_char.sp   quad conductances and harmonics against VC1
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.temp 27
.include ../cells/czarnul_quad_f0.spice
.include ../cells/czarnul_quad_q.spice

* Gear integration, since trapezoidal steps ring at half the sample rate and
* raise the floor of the bins between the harmonics
.option method=gear

* bias of the design point
.param vcm = 0.75  vc2 = 2.05

* tone, sampling and differential swings of the harmonic runs
.param tone_hz = 1e6  tone_steps = 50  settle_periods = 2  sampled_periods = 16  swing_1_vpp = 1  swing_2_vpp = 2
.csparam tone_hz = {tone_hz}
.csparam tone_steps = {tone_steps}
.csparam tone_periods = {settle_periods + sampled_periods}

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

VCM   cm     0     {vcm}
VC2   vc2    0     {vc2}
VC1   vc1    0     {vc2 + 0.5}

* ------------------------------------------------------------------------------
* Quads, outputs held at VCM
* ------------------------------------------------------------------------------

* f0 quad, 1 V differential AC and the first tone, swing_1_vpp differential
XF    finp   finn  foutp foutn vc1 vc2 0 czarnul_quad_f0
VFP   finp   cm    dc 0 ac 0.5     sin(0 { swing_1_vpp/4} {tone_hz})
VFN   finn   cm    dc 0 ac 0.5 180 sin(0 {-swing_1_vpp/4} {tone_hz})
VFOP  foutp  cm    dc 0 ac 0
VFON  foutn  cm    dc 0 ac 0

* f0 quad, second tone, swing_2_vpp differential
XH    hinp   hinn  houtp houtn vc1 vc2 0 czarnul_quad_f0
VHP   hinp   cm    dc 0 sin(0 { swing_2_vpp/4} {tone_hz})
VHN   hinn   cm    dc 0 sin(0 {-swing_2_vpp/4} {tone_hz})
VHOP  houtp  cm    dc 0
VHON  houtn  cm    dc 0

* Q quad, 1 V differential AC
XQ    qinp   qinn  qoutp qoutn vc1 vc2 0 czarnul_quad_q
VQP   qinp   cm    dc 0 ac 0.5
VQN   qinn   cm    dc 0 ac 0.5 180
VQOP  qoutp  cm    dc 0 ac 0
VQON  qoutn  cm    dc 0 ac 0

.control
set num_threads = 1
set numdgt = 12
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Conductances at each VC1 point
* ------------------------------------------------------------------------------

* Results go to a plot of their own, since every ac run makes a new current plot
setplot new
set table = $curplot

* VC1 points of this run, harmonic run at the last one
compose vc1_v values 2.3 2.55 3.05
set tone_run = 1

let count = length(vc1_v)
let g_f0_us = vector(count)
let g_q_us = vector(count)
let terminal_f0_us = vector(count)
let terminal_q_us = vector(count)
let index = 0

* VC1 is altered by expression, since $& would round it to six digits
while index < count
  let vc1_set = {$table}.vc1_v[{$table}.index]
  alter vc1 dc = vc1_set
  ac lin 1 1k 1k
  let {$table}.g_f0_us[{$table}.index] = real(i(vfop) - i(vfon)) * 1e6
  let {$table}.g_q_us[{$table}.index] = real(i(vqop) - i(vqon)) * 1e6
  let {$table}.terminal_f0_us[{$table}.index] = -real(i(vfp)) / 0.5 * 1e6
  let {$table}.terminal_q_us[{$table}.index] = -real(i(vqp)) / 0.5 * 1e6
  destroy
  let {$table}.index = {$table}.index + 1
end

setplot $table
wrdata quad_char_points.txt g_f0_us g_q_us terminal_f0_us terminal_q_us

* bias as applied, VC1 left at the last point
op
let vcm_v = v(cm)
let vc2_v = v(vc2)
let vc1_last_v = v(vc1)
print vcm_v vc2_v vc1_last_v

* ------------------------------------------------------------------------------
* Harmonics, settling and sampled periods
* ------------------------------------------------------------------------------

* Steps no longer than 1/tone_steps of a period, so the sampled window holds
* exactly tone_steps points per period once the start-up steps have passed
if $tone_run > 0
  let tone_step = 1 / tone_hz / tone_steps
  let tone_stop = tone_periods / tone_hz
  tran $&tone_step $&tone_stop 0 $&tone_step
  let current_1 = i(vfop) - i(vfon)
  let current_2 = i(vhop) - i(vhon)
  wrdata quad_char_tone.txt current_1 current_2
  set fourgridsize = $&tone_steps
  fourier $&tone_hz current_1 current_2
end
.endc

.end
