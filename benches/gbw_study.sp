* Tow-Thomas bandpass with transistor quads, MIM capacitors and two-stage Miller macros
* ==============================================================================
* gbw_study.sp   filter bench of the gain-bandwidth study, Miller macros
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include ../cells/czarnul_quad_f0.spice
.include ../cells/czarnul_quad_q.spice

* C1 and C2 of both sides as cap_cmim units, written into the run folder. Each
* sits between s1p (s1n, s2p, s2n) and its op-amp output.
.include filter_capacitors.inc

* The bench runs operating points and AC sweeps only, with the default
* convergence options. An operating point that is not found ends the run with
* an ngspice error, which the runner takes as a failed run.

* bias of the design point and the VTUNE of the operating point
.param vcm = 0.75  vc2 = 2.08  vtune = 2.5266

* ------------------------------------------------------------------------------
* Two-stage Miller macro
* ------------------------------------------------------------------------------

* The runner maps the macro figures to the elements below by the mapping of
* lanbiquad.loopmodel.two_stage. Each value is per side, every figure is
* differential, and Gbp is F*(G1 + G2), the conductance of the quads at each
* BP output at the corner's ideal-op-amp VTUNE:
*   wt  = gm1/Cc                         gm1 = wt*Cc
*   Av2 = gm2/(1/r2 + Gbp)               gm2 = Av2*(1/r2 + Gbp)
*   A0  = gm1*r1*Av2                     r1  = A0/(gm1*Av2)
*   wp2 = gm2*Cc/(c1*c2t + Cc*(c1 + c2t)), where c2t is c2 with the 1 pF pin load
*                                        c2  = Cc*(gm2/wp2 - c1)/(Cc + c1) - 1 pF
*   Rz  = 1/gm2, which puts the zero of Cc at infinity
* Cc = 2 pF, c1 = 0.2 pF and r2 = 20 kOhm are fixed. The values below are the
* nominal macro at tt, wt = 2*pi*70 MHz, Av2 = 5, A0 = 2e4, wp2 = 2*pi*150 MHz.
.param gm1 = 0.000879645943005  r1 = 4547284.08834  c1 = 2e-13  cc = 2e-12  rz = 169.049963819
.param gm2 = 0.00591541090817  r2 = 20000  c2 = 4.52404173609e-12

* The common-mode loop holds the output average at VCM through this
* conductance and leaves the differential mode untouched.
.param gcm = 10

* Phase-lead resistor in series with each integrating capacitor. Without the
* lead it is 1 mOhm, about the series resistance of the capacitor array itself.
.param rc = 1e-3

.subckt miller_fd inp inn outp outn cm
* first stage, the input difference draws current from n1p, so that outp rises
* with inp
G1P   n1p   cm    inp   inn   {gm1/2}
G1N   n1n   cm    inn   inp   {gm1/2}
R1P   n1p   cm    {r1}
R1N   n1n   cm    {r1}
C1P   n1p   cm    {c1}
C1N   n1n   cm    {c1}

* Miller capacitor and nulling resistor
RZP   outp  zp    {rz}
RZN   outn  zn    {rz}
CCP   zp    n1p   {cc}
CCN   zn    n1n   {cc}

* second stage, inverting
G2P   outp  cm    n1p   cm    {gm2}
G2N   outn  cm    n1n   cm    {gm2}
R2P   outp  cm    {r2}
R2N   outn  cm    {r2}
C2P   outp  cm    {c2}
C2N   outn  cm    {c2}

* common-mode loop
BCMP  cm    outp  i = {gcm} * (v(cm) - (v(outp) + v(outn)) / 2)
BCMN  cm    outn  i = {gcm} * (v(cm) - (v(outp) + v(outn)) / 2)
.ends miller_fd

* ------------------------------------------------------------------------------
* Bias and input
* ------------------------------------------------------------------------------

VCM   cm    0    {vcm}
VC2   vc2   0    {vc2}
VTUNE vtune 0    {vtune}

* 1 V differential AC
VINP  inp   cm   dc 0 ac 0.5
VINN  inn   cm   dc 0 ac 0.5 180

* ------------------------------------------------------------------------------
* Integrator 1, BP output
* ------------------------------------------------------------------------------

* v1p and v1n are the virtual grounds. G3 is fed from the LP outputs crossed,
* which closes the loop negative.
XG4   inp   inn   v1p   v1n   vtune vc2 0 czarnul_quad_q
XG1   bpp   bpn   v1p   v1n   vtune vc2 0 czarnul_quad_q
XG3   lpn   lpp   v1p   v1n   vtune vc2 0 czarnul_quad_f0
* Rc joins each virtual ground to the top plate of its capacitor
RC1P  v1p   s1p   {rc}
RC1N  v1n   s1n   {rc}
XA1   v1n   v1p   bpp   bpn   cm    miller_fd

* ------------------------------------------------------------------------------
* Integrator 2, LP output
* ------------------------------------------------------------------------------

XG2   bpp   bpn   v2p   v2n   vtune vc2 0 czarnul_quad_f0
RC2P  v2p   s2p   {rc}
RC2N  v2n   s2n   {rc}
XA2   v2n   v2p   lpp   lpn   cm    miller_fd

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

* Analysis of this run. Without it the run gives the bias and the capacitor
* unit only.
set ac_run = 1

* Results go to a plot of their own, since every analysis makes a new current plot
setplot new
set table = $curplot

* VTUNE points of an ac run and the indices that are run. A one-value vector
* is a scalar in ngspice and cannot be indexed, so the runner lists at least two.
compose vtune_v values 2.5266 2.5266
set points = ( 0 )

* Bias as applied, the value of one capacitor unit and the lead resistor. The
* runner names the first unit of C1 on the positive side XC1P_1.
op
let vcm_v = v(cm)
let vc2_v = v(vc2)
let vtune_op_v = v(vtune)
let unit_cap_pf = @c.xc1p_1.c1[capacitance] * 1e12
let rc_ohm = @rc1p[resistance]
let output_cm_error_v = (v(bpp) + v(bpn) + v(lpp) + v(lpn)) / 4 - v(cm)
print vcm_v vc2_v vtune_op_v unit_cap_pf rc_ohm output_cm_error_v

* ------------------------------------------------------------------------------
* BP response at each VTUNE point
* ------------------------------------------------------------------------------

* A coarse sweep finds the band above the -3 dB level of its largest sample.
* The fine sweep reaches two coarse steps beyond that band on either side, at
* a step of 5e-5 of its frequency. A low A0 makes the band at the low end of
* the VTUNE window span decades, so the fine sweep holds at most 250000
* points, and the runner refuses the coarser steps of a wider band. Only the
* nodes that are read are saved, which keeps such a sweep small in memory.
if $ac_run > 0
  setplot $table
  let coarse_ratio = 10^(1/100)
  let count = length(vtune_v)
  let vtune_ac_v = vector(count)
  let fine_start_hz = vector(count)
  let fine_stop_hz = vector(count)
  save bpp bpn vtune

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
    let per_decade = ceil(1 / log10(1 + 5e-5))
    let decades = log10(stop_hz / start_hz)
    if per_decade * decades > 250000
      let per_decade = floor(250000 / decades)
    end
    ac dec $&per_decade $&start_hz $&stop_hz
    let bp_re = real(v(bpp) - v(bpn))
    let bp_im = imag(v(bpp) - v(bpn))
    wrdata filter_ac_{$point}.txt bp_re bp_im
    destroy
  end

  setplot $table
  wrdata filter_ac_points.txt vtune_ac_v fine_start_hz fine_stop_hz
end
.endc

.end
