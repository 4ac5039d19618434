* ==============================================================================
* filter.inc   Tow-Thomas loop with quads and ideal op-amps
* ==============================================================================

.include czarnul_quad_f0.spice
.include czarnul_quad_q.spice

.param vcm = 0.75  vc2 = 2.05  gain = 1e6
.csparam vdd_v = {vdd}
.csparam vc2_v = {vc2}
.csparam cap_f = {cap}

* ------------------------------------------------------------------------------
* Bias and input
* ------------------------------------------------------------------------------

VCM   cm    0    {vcm}
VC2   vc2   0    {vc2}
VTUNE vc1   0    {vc2 + 0.5}
VINP  inp   cm   dc 0 ac 0.5
VINN  inn   cm   dc 0 ac 0.5 180

* ------------------------------------------------------------------------------
* Integrator 1
* ------------------------------------------------------------------------------

* G3 comes from the LP outputs crossed, which closes the loop negative
X4    inp   inn  s1p  s1n  vc1 vc2 0 czarnul_quad_q
X1    bpp   bpn  s1p  s1n  vc1 vc2 0 czarnul_quad_q
X3    lpn   lpp  s1p  s1n  vc1 vc2 0 czarnul_quad_f0
C1P   bpp   s1p  {cap}
C1N   bpn   s1n  {cap}
E1P   bpp   cm   s1n  s1p  {gain/2}
E1N   bpn   cm   s1p  s1n  {gain/2}

* ------------------------------------------------------------------------------
* Integrator 2
* ------------------------------------------------------------------------------

X2    bpp   bpn  s2p  s2n  vc1 vc2 0 czarnul_quad_f0
C2P   lpp   s2p  {cap}
C2N   lpn   s2n  {cap}
E2P   lpp   cm   s2n  s2p  {gain/2}
E2N   lpn   cm   s2p  s2n  {gain/2}

* ------------------------------------------------------------------------------
* Quads under test at the tuned point
* ------------------------------------------------------------------------------

XDF   dfp   dfn  dfop dfon vc1 vc2 0 czarnul_quad_f0
VDFP  dfp   cm   dc 0 ac 0.5
VDFN  dfn   cm   dc 0 ac 0.5 180
VDFOP dfop  cm   dc 0 ac 0
VDFON dfon  cm   dc 0 ac 0
XTF   tf    cm   cm   cm   vc1 vc2 0 czarnul_quad_f0
VTF   tf    cm   dc 0 ac 1

XDQ   dqp   dqn  dqop dqon vc1 vc2 0 czarnul_quad_q
VDQP  dqp   cm   dc 0 ac 0.5
VDQN  dqn   cm   dc 0 ac 0.5 180
VDQOP dqop  cm   dc 0 ac 0
VDQON dqon  cm   dc 0 ac 0
XTQ   tq    cm   cm   cm   vc1 vc2 0 czarnul_quad_q
VTQ   tq    cm   dc 0 ac 1

.control
set num_threads = 1

* window and first two points
set target = 1e6
let lower = vc2_v + 0.01
let upper = vdd_v
let xa = vc2_v + 0.3
let xb = vc2_v + 0.6
set lower = $&lower
set upper = $&upper
set xa = $&xa
set xb = $&xb

* f0 where the BP output crosses the real axis
alter vtune dc = $xa
ac dec 200 100k 10meg
let bpi = imag(v(bpp) - v(bpn))
meas ac fa when bpi=0 > measures.txt
set fa = $&fa
destroy

alter vtune dc = $xb
ac dec 200 100k 10meg
let bpi = imag(v(bpp) - v(bpn))
meas ac fb when bpi=0 >> measures.txt
set fb = $&fb
destroy

* secant, 6 steps, held inside the window
repeat 6
  let xc = $xb
  if $fb ne $fa
    let xc = $xb + ($target - $fb)*($xb - $xa)/($fb - $fa)
  end
  if xc lt $lower
    let xc = $lower
  end
  if xc gt $upper
    let xc = $upper
  end
  set xa = $xb
  set fa = $fb
  set xb = $&xc
  alter vtune dc = $xb
  ac dec 200 100k 10meg
  let bpi = imag(v(bpp) - v(bpn))
  meas ac fb when bpi=0 >> measures.txt
  set fb = $&fb
  echo "tune step vtune $xb f0 $fb"
  destroy
end

* quads at the tuned point
ac lin 1 1k 1k
let vtune_v = $xb
let cap_pf = cap_f*1e12
let g_f0_us = real(i(vdfop) - i(vdfon))*1e6
let excess_f0 = -real(i(vtf))*1e6/g_f0_us
let g_q_us = real(i(vdqop) - i(vdqon))*1e6
let excess_q = -real(i(vtq))*1e6/g_q_us
print vtune_v cap_pf g_f0_us excess_f0 g_q_us excess_q
destroy

* Q from the -3 dB points at each op-amp gain
foreach a0 1000000 1000 300 100
  let half = $a0/2
  alter e1p gain = $&half
  alter e1n gain = $&half
  alter e2p gain = $&half
  alter e2n gain = $&half
  ac lin 2001 0.6meg 1.6meg
  let bpm = mag(v(bpp) - v(bpn))
  let level = vecmax(bpm)/sqrt(2)
  meas ac flo when bpm=$&level rise=1 >> measures.txt
  meas ac fhi when bpm=$&level fall=1 >> measures.txt
  let f0_a$a0 = sqrt(flo*fhi)
  let q_a$a0 = sqrt(flo*fhi)/(fhi - flo)
  let gain_a$a0 = vecmax(bpm)
  print f0_a$a0 q_a$a0 gain_a$a0
  destroy
end
.endc
