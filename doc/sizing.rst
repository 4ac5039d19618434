=====================================
Sizer
=====================================

1 Design
========

The sizer turns the filter target of design/biquad.toml into the design point
build/design/biquad.json. It sets VCM and VC2, the unit transistor and unit
counts of the two quad cells, and the integrating capacitors C1 = C2, and it
predicts the tuned point, F, noise, THD, Q spread and an output-current floor
at every corner and crossing. It also writes the requirement of the two
op-amps into the design point. ``make point`` runs it as
``python3.11 -m lanbiquad size design/biquad.toml -o build/design/biquad.json``,
which prints the design point as a table and writes the JSON. A run takes
about 46 s. The netlists, the layouts, the bias line of the ratio bench and
every bench that follows read that file.

The sizer reads the gm/ID tables and the quad HD3 table of ``make tables``
(datasheet Device and quad characterisation, sections 2 and 4.8). Each
op-amp is the two-stage Miller macro of the [opamp] table, with a phase-lead
resistor Rc in series with each integrating capacitor (section 2.7). The lead
is chosen so that the BP peak gains of tt, ss and ff with the op-amps centre
on 0 dB. The Q ratio of architecture section 4.4 is therefore taken as 1, so
Q_design equals the target Q. Noise, F and THD are predicted with ideal
op-amps, and the noise of the op-amps is taken as a fixed 30 % of the quads'
noise power, which the sized op-amps far exceed (section 3).

2 Method
========

2.1 Common mode and VC2
-----------------------

VCM is set so that the op-amp outputs stay 0.25 V above VSS at twice the target
swing, so VCM = 0.25 V + 2 Vpp / 4 = 0.75 V. VC2 must keep the VC2 devices in
triode when a quad terminal sits at the swing peak, VCM + 0.25 V at 1 Vpp:

    VC2 >= VCM + Vpk + VT(VSB = VCM + Vpk) + 50 mV

at every corner and crossing. VT is taken from the tables for the unit. The
threshold is highest at slow cold (ss, -40 C), which gives 2.08 V. From that
bound the sizer raises VC2 in 10 mV steps until the THD estimate of section
2.5 leaves 6 dB of margin on row thd at every corner. The bound already gives
7.5 dB, so VC2 is 2.08 V.

2.2 Quads
---------

G2 = G3 = w0*C, G1 = G/Q_design and G4 = w0*C/Q (design review DR-4). The
unit counts give the ratio G2/G1 = G2/G4 = 10 exactly: ten parallel units per
device in czarnul_quad_f0 and two parallel strings of two series units in
czarnul_quad_q. The search over counts keeps the parallel count even, because
the layout splits the strings over two rows, and takes the fewest units among
the counts of the smallest ratio error. Both quads use one unit, so the
ratio does not depend on the width dependence of K' (DR-5).

The unit width is 1.5 um, a width of the tables, and the sizer sets L. A
longer L lowers W/L, so VC1 - VC2 rises and F falls at every corner. The rule
of architecture section 4.3 allows VC1 - VC2 at most 80 % of the room between
VC2 and VDD = 3.0 V. The sizer places the points 1 % of the room inside it, to
leave room for the table model and for the wiring of the extracted quads.
When the sizer aimed at 80 % (commit 039c3f8), the ss point came to 79.99 %
in the model, 80.01 % on the schematic bench and 80.24 % on the extracted one.
The rule is held at the VC1 that tunes the filter with its op-amps, which
lies above the VC1 of ideal op-amps (section 2.8). L is the longest value on
the 5 nm grid for which that conductance is reached within 79 % of the room
at every corner and crossing. The rule binds at ss, where VC1 - VC2 with the
op-amps uses 78.9 % of the room (DR-1). F is then highest at ff, 4.51.

The input quad G4 loads each side of the source with its terminal
conductance F*G4, so the source resistance divides the input. INP and INN
must therefore be driven differentially around VCM from at most 100 Ohm per
side. From 1 kOhm per side the BP peak gain fails row gain at ff.

2.3 Capacitors
--------------

The integrated differential BP output noise is 2*k*T*(2Q + 2)*F/C*(1 + 0.3),
with F at the tuned point of each corner and crossing. C is chosen so that
dr = 20*log10(0.3536 V / noise) reaches 65 dB plus 3 dB at the largest
T*F/C, and is rounded up to whole MIM units (DR-10). The worst point is the
crossing fast hot, low supply (ff, 85 C, C -10 %), not ff at -40 C. Its F of
3.43 is below the 4.51 of ff, but its absolute temperature is 1.54 times
higher. L and C depend on each other only through K'(L), so the sizer repeats
the two steps until the unit count of C no longer changes.

The MIM unit is the smallest square cap_cmim of at least 1 pF at cap typ on
the kit's 10 nm grid, 25.77 um, whose area and edge capacitance (1.5 fF/um2,
40 aF/um) are read from the kit's technology file. The corner factors of
cap_wcs and cap_bcs are read from cornerCAP.lib.

2.4 Mismatch
------------

The sizer's Q spread is that of the quads. It comes from the VT, mobility,
W and L mismatch of the kit's hv nmos model, for each quad's differential
conductance and then for Q = sqrt(G2*G3*C1/C2)/G1 with C1/C2 exact. Tuning
with the common VTUNE does not remove a ratio error. The spread of the quads
is largest at ff, where VC1 - VC2 is smallest, and is 2.73 % at 3 sigma
against the 3 % of architecture section 4.3. A design above the bound doubles
both quads' parallel counts, up to three times. The mismatch of the
capacitors and of the op-amps widens the Q spread of the filter beyond that
of the quads.

2.5 THD estimate
----------------

Each quad's third harmonic current is a cubic term of its own differential
voltage and is injected at the virtual ground it feeds. The BP output at 3*f0
follows from the ideal loop. For G2 = G3 = w0*C and C1 = C2 this is the quad's
HD3 less 12.05 dB at Q = 10. The quad HD3 is read from the quad HD3 table at
the corner, VC2 - VCM and the tuned VC1 - VC2. HD2 is left out, since the
filter is fully differential. The table's unit is 4 um long, and at 1 Vpp it
gives more HD3 than the quad bench of the 2.62 um design unit, so the
estimate errs on the safe side there. At 2 Vpp it gives 0.5 dB to 0.7 dB
less.

2.6 Output-current floor
------------------------

Each op-amp output drives the terminal conductance F*G of the quads on it and
the integrating capacitor, so the peak current per side at 1 Vpp is
0.25 V times the magnitude of F*sum(G) + j*w0*(C + 1 pF). Class-A output
stages biased at that peak in both op-amps set a floor of the supply current.
The floor leaves out the first stages, CMFB and bias. A target whose floor is
above the supply row ends with an error and writes nothing, which a dynamic
range of 69 dB does. The floor is not a lower bound for a class-AB output
stage.

2.7 Op-amps and lead
--------------------

The [opamp] table of design/biquad.toml gives a two-stage Miller macro at tt
and the limits of the requirement. The macro is mapped to its elements as in
the gain-bandwidth study (datasheet Gain-bandwidth study, section 2). Cc is
rounded to whole MIM units of the integrating capacitor, one unit of
1.0003 pF, so C/Cc = 55/1. The knobs are listed below.

================  =======  =====================================================
Knob              Value    Meaning
================  =======  =====================================================
wt_mhz            90.0     gm1/Cc at res typ and cap typ
av2               5.0      second-stage gain into the BP load of tt
a0                2.0e4    DC gain into the BP load of tt
second_pole_mhz   150.0    second pole of the macro at tt
cc_pf             1.0      Miller capacitor
c1_pf             0.2      first-stage node capacitance
r2_kohm           20.0     second-stage output resistance
gm_rb             1.35     gm1*Rb of the constant-gm bias cell
bias_tracking     0.04     tracking error of Rc*gm1 over corners and crossings
gm_id_input       15.0     gm/ID of the input pair, 1/V
gm_id_output      15.0     gm/ID of each output device at rest, 1/V
auxiliary_ua      40.0     class-AB control and CMFB per op-amp
bias_cell_ua      40.0     constant-gm cell, start-up and VC2 replica
supply_ma         1.6      budget of the two op-amps and the bias cell
phase_margin_deg  60.0     least integrator-loop phase margin
a0_loss           0.02     Q loss from F/A0 that sets the least A0
q_lead_error      0.04     Q error from the tracking of Rc that sets its tolerance
gain_error_db     0.1      largest BP peak gain with the op-amps, either sign
================  =======  =====================================================

A constant-gm bias cell with a resistor Rb of rppd units moves the macro to
each corner and crossing. It sets gm1 = gm_rb/Rb, so gm1, gm2 and 1/Rz scale
as 1/Rb and r1 and r2 as Rb. Cc follows the MIM corner, and c1 and c2 keep
their typical values. Rb follows the rppd sheet resistance of the point's
section of cornerRES.lib, which the ``res`` key of every corner and crossing
names beside its ``cap`` key (typ, wcs or bcs). The corners take res wcs at ss
and res bcs at ff, so Rb is 1.1 and 0.9 times its typical value there. The
elements of the macro at each corner are listed in the datasheet
Gain-bandwidth study, section 9.1. A point without a ``res`` key or with
another value ends the sizer with an error.

Rc is made of the same rppd units as Rb and C of the same MIM units as Cc, so
the lead factor Rc*C*wt is the same at every corner and crossing. The sizer
finds it by a Brent search on the loop model, so that the BP peak gains of
tt, ss and ff after tuning centre on 0 dB (the highest and the lowest sum to
zero). Rc/Rb is then rounded to a ratio of rppd unit counts, series/count
with series from 1 to 4 and count up to 400, nearest to the wanted factor.
The lead factor is gm_rb*(C/Cc)*series/count. A corner whose BP peak gain with
the rounded lead lies beyond gain_error_db ends the sizer with an error and
writes nothing (DR-4).

2.8 Tuning window with the op-amps
----------------------------------

The op-amps lower f0 at the ideal VTUNE by 4.1 % (ss) to 5.3 % (ff), so the
filter with its op-amps tunes the f0 quad to 4.1 % to 6.0 % more conductance
than w0*C over the corners and crossings. The window rule of section 2.2 holds
at that conductance. The sizer first sizes the quads for w0*C, finds the lead
and the tuned conductance of every point with the op-amps, and sizes the
quads again for that conductance. It repeats this until the conductance
factor of every point changes by less than 1e-4, and ends with an error after
four sizings. Noise, F, THD and the predicted VTUNE stay those of ideal
op-amps, which the prediction bench of section 4 reads. Against the design
point of commit 392f2be, which held the rule at w0*C, the shift takes the unit
L from 2.83 um to 2.62 um, C from 53 to 55 MIM units and F at ff from 4.34 to
4.51.

2.9 Op-amp requirement
----------------------

The sizer writes the requirement of the op-amps into the design point under
the key ``opamp``, with the macro, the lead, the figures of each corner, each
requirement at its worst corner and the tuning factors of every point. The
text report of the sizer lists the requirement below the sizes. Each figure
and its rule are derived in the datasheet Gain-bandwidth study, section 9
(Op-amp requirement). When the macro misses its A0, its integrator-loop phase
margin, its Av2 band, the tracking tolerance of Rc or the supply budget, the
sizer ends with an error and writes nothing.

3 Design point
==============

The table below gives the design point of design/biquad.toml from the text
report of
``python3.11 -m lanbiquad size design/biquad.toml -o build/design/biquad.json``
(``make point``) with the code of commit 4a27a6f.

=================================  ====================================================
Item                               Value
=================================  ====================================================
VCM, VC2                           0.75 V, 2.08 V
Unit                               sg13_hv_nmos, W 1.5 um, L 2.62 um, one finger
czarnul_quad_f0 (G2, G3)           10 parallel x 1 series units per device
czarnul_quad_q (G1, G4)            2 parallel x 2 series units per device
Ratio G2/G1 and G2/G4              10.000, rounding error 0
C1 = C2                            55 x cap_cmim 25.77 um x 25.77 um, 55.01 pF at typ
Lead                               Rc*C*wt 1.4850, Rc/Rb = 1/50, Rc 47.7 Ohm and Rb
                                   2387 Ohm at tt
THD margin                         7.5 dB at 1 Vpp, -7.9 dB at 2 Vpp (stretch row)
Q spread of the quads, 3 sigma     2.73 % (ff)
Output-current floor               1.51 mA (ff), budget 2.0 mA
=================================  ====================================================

The corner table of the same run follows. VC1 is the tuned VTUNE with ideal
op-amps, and the column VC1, op-amps gives the tuned VTUNE with the macro and
the lead. Window is the share of the room between VC2 and the lower of VDD
and 3.0 V that VC1 - VC2 uses with the op-amps. THD is estimated at the three
corners of the specification only.

The dr column takes the op-amps' noise as the fixed share of section 1, so
it is not the dynamic range of the filter. The filter built from the sized
op-amps misses row dr at every corner, because its op-amps carry most of the
noise (design review DR-22). No bench of the project measures the noise of
that filter yet, and the prediction bench of section 4 has noiseless
op-amps.

=================  ===  =====  =====  ========  =======  =========  ============  ======  ====  =======  =========
Point              MOS  Temp   VDD    C         VC1      VC1 - VC2  VC1, op-amps  Window  F     dr       THD
=================  ===  =====  =====  ========  =======  =========  ============  ======  ====  =======  =========
tt                 tt   27 C   3.3 V  55.01 pF  2.507 V  0.427 V    2.529 V       48.8 %  3.19  69.6 dB  -60.3 dBc
ss                 ss   85 C   3.0 V  60.52 pF  2.772 V  0.692 V    2.806 V       78.9 %  2.47  70.3 dB  -63.4 dBc
ff                 ff   -40 C  3.6 V  49.51 pF  2.322 V  0.242 V    2.336 V       27.8 %  4.51  68.7 dB  -57.5 dBc
slow cold          ss   -40 C  3.0 V  60.52 pF  2.428 V  0.348 V    2.447 V       39.9 %  2.97  71.4 dB  n/a
fast hot, low VDD  ff   85 C   3.0 V  49.51 pF  2.564 V  0.484 V    2.585 V       54.9 %  3.43  68.0 dB  n/a
slow MOS, small C  ss   85 C   3.0 V  49.51 pF  2.636 V  0.556 V    2.661 V       63.1 %  2.79  68.9 dB  n/a
fast MOS, large C  ff   -40 C  3.6 V  60.52 pF  2.375 V  0.295 V    2.393 V       34.0 %  3.88  70.3 dB  n/a
=================  ===  =====  =====  ========  =======  =========  ============  ======  ====  =======  =========

4 Prediction check
==================

The bench benches/filter_ideal.sp (``make predict``, run by
lanbiquad.predict) is the filter schematic with the sized quad cells, the MIM
arrays of the design point and a bench-only ideal fully differential op-amp
(differential gain 1e6, output common mode at VCM, noiseless). VCM and VC2 are
ideal sources at the sizer's 0.75 V and 2.08 V. At each corner
it measures f0 at the predicted VTUNE, then tunes f0 by the search of
architecture section 8 (bracket check, six secant steps from the predicted
VTUNE, bounded to V(VC2) + 10 mV to VDD, left-half-plane check) and measures
Q and the BP gain from an AC sweep, the integrated BP noise from 1 kHz to
10 MHz and HD3 of a 1 MHz tone at 1 Vpp and 2 Vpp BP output. The table below
gives the results of
``python3.11 -m lanbiquad.predict build/design/biquad.json -o build/design/prediction.json``
(``make predict``) with the code of commit 4a27a6f against the sizer's
prediction. f0 at VTUNE is read at the predicted VTUNE, before tuning. HD3 and
the sizer's THD estimate are at 1 Vpp. The sizer's noise is given without its
op-amp share.

======  ===========  ===========  ======  =========  ========  ============  =========  ==========
Corner  f0 at VTUNE  Tuned VTUNE  Q       Gain       Noise     Noise, sizer  HD3        THD, sizer
======  ===========  ===========  ======  =========  ========  ============  =========  ==========
tt      1.00009 MHz  2.5073 V     10.003  +0.003 dB  103.1 uV  102.8 uV      -63.8 dBc  -60.3 dBc
ss      1.00006 MHz  2.7721 V     10.005  +0.004 dB  94.5 uV   94.2 uV       -66.9 dBc  -63.4 dBc
ff      1.00036 MHz  2.3219 V     10.001  +0.001 dB  113.8 uV  113.6 uV      -60.6 dBc  -57.5 dBc
======  ===========  ===========  ======  =========  ========  ============  =========  ==========

f0 at the predicted VTUNE is within 0.04 % of 1 MHz and Q within 0.05 % of the
predicted 10, against the 3 % of the check. This holds only with VC2 held at
2.08 V, which the sizer takes at every corner. The VC2 of opamp_bias moves
over the corners (datasheet Op-amp and bias cell, section 6), and with VC2
from opamp_bias, f0 at the predicted VTUNE misses the 3 % at ss and ff. The
THD estimate is 3.2 dB to 3.4 dB above the simulated HD3, so it errs on the
safe side. At 2 Vpp the filter gives -44.5 dBc (tt) and -52.5 dBc (ss), and at
ff the BP output does not reach 2 Vpp at 1 MHz within three times the input
that 0 dB of gain would need. f0 falls as the swing grows, because the
large-signal conductance of the quads drops, so the 1 MHz tone lies below the
peak of the detuned filter. The BP output over the input at the tone is
-0.17 dB (tt), -0.08 dB (ss) and -0.37 dB (ff) at 1 Vpp and -5.8 dB (tt) and
-2.6 dB (ss) at 2 Vpp. The ff case is the strict xfail
``lanbiquad:misses:bp_2vpp_ff`` of tests/test_predict.py.

5 Tests
=======

The tests of the sizer are in tests/test_sizing.py, tests/test_budgets.py,
tests/test_quadhd3.py, tests/test_requirement.py and tests/test_predict.py,
and those of its figures on the benches in tests/test_quadchar.py,
tests/test_loopmodel.py and tests/test_gbw_study.py. The table below names
the test for each figure that signoff does not simulate again, and its
reference.

====================  ===================================================  ==============================================
Figure                Test                                                 Reference
====================  ===================================================  ==============================================
Noise                 ``test_noise_against_hand_value_and_margin``,        hand calculation of 2kT(2Q + 2)F/C, the .noise
                      ``test_quad_noise_agrees``                           run of the prediction bench within 3 %
F                     ``test_excess_against_hand_value``,                  1 + 2*Vov2/(VC1 - VC2) within 5 %, the quad
                      ``test_excess_matches_sizer``                        bench within 2 %
THD estimate          ``test_bp_hd3_against_closed_form`` and the          closed form of section 2.5, the filter's HD3
                      tests of tests/test_budgets.py,                      within -1 dB to +6 dB
                      ``test_thd_estimate_is_safe_and_close``
Window position       ``test_window_position_against_hand_value``,         G/(10 K' W/L) within 5 %, one L grid step
                      ``test_one_grid_step_longer_breaks_the_window``      longer misses the tuned conductance with the
                                                                           op-amps inside 79 % of the room at ss
Window with op-amps   ``test_window_used_comes_from_the_opamp_tuning``     window from the VC1 with the op-amps, which
                                                                           lies more than 10 mV above the ideal VC1
Quad HD3              tests/test_quadhd3.py                                the quad bench within 1 dB, at tt and 1 Vpp the
                                                                           strict xfail
                                                                           ``lanbiquad:misses:hd3_table_length``
Q spread, quads       tests/test_budgets.py                                a 40-sample Monte Carlo of czarnul_quad_q
Op-amp requirement    tests/test_requirement.py,                           minimum A0 against 2.2*Q*F/a0_loss, supply
                      tests/test_loopmodel.py                              and peak currents by hand, tracking against
                                                                           2*Q*(w0/wt)*(Rc*C*wt)*eps, phase margin of
                                                                           a two-pole case against 90 - atan(wu/p2)
Gain with op-amps     ``test_bp_gain_with_the_lead_within_dr4``,           0 +- 0.1 dB in the loop model, and on the
                      ``test_design_op_amp_agrees_with_the_sizer``         study bench with the design op-amp of each
                                                                           corner, whose Q and gain lie within 3 % of
                                                                           the sizer's
====================  ===================================================  ==============================================

The worst-corner picks are tested with unequal values in both orders: the
noise pick in tests/test_budgets.py, the VC2 choice with made-up HD3 where tt
and then ff is the worse corner, and the whole sizer with the corner table
reversed, which gives the same design point.
