* Czarnul quad G under VT and beta mismatch, tt 27 C
* ==============================================================================
* quad_mc.sp   mismatch samples of czarnul_quad_q conductance
* ==============================================================================

.lib cornerMOShv.lib mos_tt_mismatch
.temp 27
.include czarnul_quad_q.spice

* ------------------------------------------------------------------------------
* Bias and quad, outputs held at VCM
* ------------------------------------------------------------------------------

VCM   cm     0      0.75
VC2   vc2    0      2.05
VC1   vc1    0      2.55

XQ    qinp   qinn   qoutp qoutn vc1 vc2 0 czarnul_quad_q
VQP   qinp   cm     dc 0 ac 0.5
VQN   qinn   cm     dc 0 ac 0.5 180
VQOP  qoutp  cm     dc 0 ac 0
VQON  qoutn  cm     dc 0 ac 0

.control
set num_threads = 1
set numdgt = 12
set wr_vecnames

setplot new
set table = $curplot
let sample = vector(40) + 1
let count = length(sample)
let g_us = vector(count)
let index = 0

* The seed is set once before the loop. Every reset then draws the next
* sample, whereas .option seed would restart the generator at each reset and
* repeat the first sample.
setseed 7

* ------------------------------------------------------------------------------
* Samples
* ------------------------------------------------------------------------------

while index < count
  reset
  ac lin 1 1k 1k
  let {$table}.g_us[{$table}.index] = real(i(vqop) - i(vqon)) * 1e6
  destroy
  let {$table}.index = {$table}.index + 1
end

setplot $table
wrdata quad_mc.txt g_us
.endc

.end
