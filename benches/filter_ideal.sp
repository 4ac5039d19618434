* Tow-Thomas bandpass with transistor quads, MIM capacitors and ideal op-amps
* ==============================================================================
* filter_ideal.sp   filter bench of the prediction check, ideal op-amps
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include ../cells/czarnul_quad_f0.spice
.include ../cells/czarnul_quad_q.spice

* C1 and C2 of both sides as cap_cmim units, written into the run folder
.include filter_capacitors.inc

* Trapezoidal integration, since Gear steps damp the Q = 10 loop and took
* 1.5 % off the BP amplitude at 50 steps per period. The samples are written
* on the grid of the tone step, which the coherent window needs.
.option method=trap interp

* The branch currents of the ideal op-amps stalled the first steps of some tone
* runs at ss with the default 1 pA current tolerance, so it is 10 pA.
.option abstol=1e-11

* bias of the design point and the VTUNE of noise and tone runs
.param vcm = 0.75  vc2 = 2.05  vtune = 2.55

* tone, sampling, and the BP output swing that the tone is sized for from the
* small-signal gain at tone_hz
.param tone_hz = 1e6  tone_steps = 100  settle_periods = 28  sampled_periods = 16  drive_vpp = 1
.csparam tone_hz = {tone_hz}
.csparam tone_steps = {tone_steps}
.csparam tone_periods = {settle_periods + sampled_periods}
.csparam drive_vpp = {drive_vpp}

* differential gain of the ideal op-amps
.param gain = 1e6

* ------------------------------------------------------------------------------
* Bias and input
* ------------------------------------------------------------------------------

VCM   cm    0    {vcm}
VC2   vc2   0    {vc2}
VTUNE vtune 0    {vtune}

* 1 V differential AC. The tone amplitude is set from the gain at tone_hz.
VINP  inp   cm   dc 0 ac 0.5     sin(0 { drive_vpp/4} {tone_hz})
VINN  inn   cm   dc 0 ac 0.5 180 sin(0 {-drive_vpp/4} {tone_hz})

* ------------------------------------------------------------------------------
* Integrator 1, BP output
* ------------------------------------------------------------------------------

* G3 is fed from the LP outputs crossed, which closes the loop negative
XG4   inp   inn   s1p   s1n   vtune vc2 0 czarnul_quad_q
XG1   bpp   bpn   s1p   s1n   vtune vc2 0 czarnul_quad_q
XG3   lpn   lpp   s1p   s1n   vtune vc2 0 czarnul_quad_f0

* Ideal op-amp, output common mode held at VCM
E1P   bpp   cm    s1n   s1p   {gain/2}
E1N   bpn   cm    s1p   s1n   {gain/2}

* ------------------------------------------------------------------------------
* Integrator 2, LP output
* ------------------------------------------------------------------------------

XG2   bpp   bpn   s2p   s2n   vtune vc2 0 czarnul_quad_f0
E2P   lpp   cm    s2n   s2p   {gain/2}
E2N   lpn   cm    s2p   s2n   {gain/2}

* ------------------------------------------------------------------------------
* Output loads
* ------------------------------------------------------------------------------

CBPP  bpp   0     1p
CBPN  bpn   0     1p
CLPP  lpp   0     1p
CLPN  lpn   0     1p

.control
set num_threads = 1
set numdgt = 12
set wr_singlescale
set wr_vecnames

* Analysis of this run
set ac_run = 1
set noise_run = 0
set tone_run = 0

* Results go to a plot of their own, since every analysis makes a new current plot
setplot new
set table = $curplot

* VTUNE points of an ac run and the indices that are run. A one-value vector
* is a scalar in ngspice and cannot be indexed, so the runner lists at least two.
compose vtune_v values 2.55 2.55
set points = ( 0 )

* Bias as applied and the value of one capacitor unit. The runner names the
* first unit of C1 on the positive side XC1P_1.
op
let vcm_v = v(cm)
let vc2_v = v(vc2)
let vtune_op_v = v(vtune)
let unit_cap_pf = @c.xc1p_1.c1[capacitance] * 1e12
print vcm_v vc2_v vtune_op_v unit_cap_pf

* ------------------------------------------------------------------------------
* BP response at each VTUNE point
* ------------------------------------------------------------------------------

* A coarse sweep finds the band above the -3 dB level of its largest sample.
* The fine sweep reaches two coarse steps beyond that band on either side, at
* steps of 5e-5 of its start frequency.
if $ac_run > 0
  setplot $table
  let coarse_ratio = 10^(1/100)
  let count = length(vtune_v)
  let vtune_ac_v = vector(count)
  let fine_start_hz = vector(count)
  let fine_stop_hz = vector(count)

  foreach point $points
    let vtune_set = {$table}.vtune_v[$point]
    alter vtune dc = vtune_set
    op
    let {$table}.vtune_ac_v[$point] = v(vtune)
    destroy

    ac dec 100 1k 100meg
    let bpm = mag(v(bpp) - v(bpn))
    let level = vecmax(bpm) / sqrt(2)
    let above = bpm ge level
    let band_low = vecmin(above * real(frequency) + (1 - above) * 1e15)
    let band_high = vecmax(above * real(frequency))
    let {$table}.fine_start_hz[$point] = band_low / {$table}.coarse_ratio^2
    let {$table}.fine_stop_hz[$point] = band_high * {$table}.coarse_ratio^2
    destroy

    let start_hz = {$table}.fine_start_hz[$point]
    let stop_hz = {$table}.fine_stop_hz[$point]
    let steps = floor((stop_hz - start_hz) / (start_hz * 5e-5)) + 1
    ac lin $&steps $&start_hz $&stop_hz
    let bp_re = real(v(bpp) - v(bpn))
    let bp_im = imag(v(bpp) - v(bpn))
    wrdata filter_ac_{$point}.txt bp_re bp_im
    destroy
  end

  setplot $table
  wrdata filter_ac_points.txt vtune_ac_v fine_start_hz fine_stop_hz
end

* ------------------------------------------------------------------------------
* Integrated differential BP output noise
* ------------------------------------------------------------------------------

if $noise_run > 0
  noise v(bpp, bpn) vinp dec 1000 1e3 1e7
  setplot noise2
  let noise_uv = onoise_total * 1e6
  print noise_uv
end

* ------------------------------------------------------------------------------
* Tone sized for drive_vpp, settled, then the sampled periods
* ------------------------------------------------------------------------------

* The step is held to 1/tone_steps of a period, and the samples are written on
* that grid from time 0
if $tone_run > 0
  ac lin 1 $&tone_hz $&tone_hz
  let tone_gain = mag(v(bpp) - v(bpn))
  let side_v = drive_vpp / 4 / tone_gain
  let minus_side_v = -side_v
  let tone_input_vpp = 4 * side_v
  print tone_gain tone_input_vpp
  alter @vinp[sin] = [ 0 $&side_v $&tone_hz ]
  alter @vinn[sin] = [ 0 $&minus_side_v $&tone_hz ]

  let tone_step = 1 / tone_hz / tone_steps
  let tone_stop = tone_periods / tone_hz
  tran $&tone_step $&tone_stop 0 $&tone_step
  let bp = v(bpp) - v(bpn)
  wrdata filter_tone.txt bp
end
.endc

.end
