* Czarnul quad third harmonic, one unit per device
* ==============================================================================
* quad_hd3.sp   unit quad harmonics against VC1 at one VC2
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.temp 27

* Gear integration, since trapezoidal steps ring at half the sample rate and
* raise the floor of the bins between the harmonics
.option method=gear

* bias
.param vcm = 0.75  vc2 = 2.05

* tone, sampling and differential swings
.param tone_hz = 1e6  tone_steps = 50  settle_periods = 2  sampled_periods = 16  swing_1_vpp = 1  swing_2_vpp = 2
.csparam tone_hz = {tone_hz}
.csparam tone_steps = {tone_steps}
.csparam tone_periods = {settle_periods + sampled_periods}

* ------------------------------------------------------------------------------
* Unit quad
* ------------------------------------------------------------------------------

.subckt unit_quad INP INN OUTP OUTN VC1 VC2 VSS
XA  OUTP  VC1  INP  VSS  sg13_hv_nmos  w=1.5u l=4u ng=1
XB  OUTP  VC2  INN  VSS  sg13_hv_nmos  w=1.5u l=4u ng=1
XC  OUTN  VC2  INP  VSS  sg13_hv_nmos  w=1.5u l=4u ng=1
XD  OUTN  VC1  INN  VSS  sg13_hv_nmos  w=1.5u l=4u ng=1
.ends

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

VCM   cm     0     {vcm}
VC2   vc2    0     {vc2}
VC1   vc1    0     {vc2 + 0.5}

* ------------------------------------------------------------------------------
* Quads, outputs held at VCM
* ------------------------------------------------------------------------------

* swing_1_vpp differential
X1    inp1   inn1  outp1 outn1 vc1 vc2 0 unit_quad
VP1   inp1   cm    dc 0 sin(0 { swing_1_vpp/4} {tone_hz})
VN1   inn1   cm    dc 0 sin(0 {-swing_1_vpp/4} {tone_hz})
VOP1  outp1  cm    dc 0
VON1  outn1  cm    dc 0

* swing_2_vpp differential
X2    inp2   inn2  outp2 outn2 vc1 vc2 0 unit_quad
VP2   inp2   cm    dc 0 sin(0 { swing_2_vpp/4} {tone_hz})
VN2   inn2   cm    dc 0 sin(0 {-swing_2_vpp/4} {tone_hz})
VOP2  outp2  cm    dc 0
VON2  outn2  cm    dc 0

.control
set num_threads = 1
set numdgt = 12
set wr_singlescale
set wr_vecnames

* Loop state lives in a plot of its own, since every run makes a new current plot
setplot new
set table = $curplot

* VC1 points of this run
compose vc1_v values 2.15 2.55

* bias as applied
op
let vcm_v = v(cm)
let vc2_v = v(vc2)
print vcm_v vc2_v
destroy

* ------------------------------------------------------------------------------
* Harmonics at each VC1 point, settling and sampled periods
* ------------------------------------------------------------------------------

* Steps no longer than 1/tone_steps of a period, so the sampled window holds
* exactly tone_steps points per period once the start-up steps have passed
setplot $table
let tone_step = 1 / tone_hz / tone_steps
let tone_stop = tone_periods / tone_hz
let count = length(vc1_v)
let index = 0

* VC1 is set from the vector, not through $&, which keeps six digits only
while index < count
  let vc1_set = vc1_v[index]
  alter vc1 dc = vc1_set
  set point = $&index
  tran $&tone_step $&tone_stop 0 $&tone_step
  let current_1 = i(vop1) - i(von1)
  let current_2 = i(vop2) - i(von2)
  let control_1 = v(vc1)
  wrdata quad_hd3_{$point}.txt current_1 current_2 control_1
  destroy
  setplot $table
  let index = index + 1
end
.endc

.end
