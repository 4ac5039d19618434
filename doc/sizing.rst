=====================================
Sizer
=====================================

1 Design
========

The sizer turns the filter target of design/biquad.toml into the design point
build/design/biquad.json. It sets VCM and VC2, the unit transistor and unit
counts of the two quad cells, and the integrating capacitors C1 = C2, and it
predicts the tuned point, F, noise, THD, Q spread and an output-current floor
at every corner and crossing. ``make point`` runs it as
``python3.11 -m lanbiquad size design/biquad.toml``, which prints the design
point as a table and writes the JSON. The netlists, the layouts, the bias line
of the ratio bench and every bench that follows read that file.

The sizer reads the gm/ID tables and the quad HD3 table of ``make tables``
(datasheet Device and quad characterisation, section 2). It takes the op-amp
as ideal. The Q ratio of architecture section 4.4 is therefore 1, so Q_design
equals the target Q, and the op-amp's share of the noise is a fixed 30 % of
the quads' noise power. Both are replaced once the gain-bandwidth study and
the op-amp exist.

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
L is the longest value on the 5 nm grid for which w0*C of every corner and
crossing is reached within 79 % of the room. The rule binds at ss, where
VC1 - VC2 uses 78.9 % of the room (DR-1), and 79.1 % on the extracted quad
bench. F is then highest at ff, 4.34.

2.3 Capacitors
--------------

The integrated differential BP output noise is 2*k*T*(2Q + 2)*F/C*(1 + 0.3),
with F at the tuned point of each corner and crossing. C is chosen so that
dr = 20*log10(0.3536 V / noise) reaches 65 dB plus 3 dB at the largest
T*F/C, and is rounded up to whole MIM units (DR-10). The worst point is the
crossing fast hot, low supply (ff, 85 C, C -10 %), not ff at -40 C. Its F of
3.33 is below the 4.34 of ff, but its absolute temperature is 1.54 times
higher. L and C depend on each other only through K'(L), so the sizer repeats
the two steps until the unit count of C no longer changes.

The MIM unit is the smallest square cap_cmim of at least 1 pF at cap typ on
the kit's 10 nm grid, 25.77 um, whose area and edge capacitance (1.5 fF/um2,
40 aF/um) are read from the kit's technology file. The corner factors of
cap_wcs and cap_bcs are read from cornerCAP.lib.

2.4 Mismatch
------------

The Q spread comes from the VT, mobility, W and L mismatch of the kit's hv
nmos model, for each quad's differential conductance and then for
Q = sqrt(G2*G3*C1/C2)/G1. Tuning with the common VTUNE does not remove a ratio
error. The spread is largest at ff, where VC1 - VC2 is smallest, and is 2.53 %
at 3 sigma against the 3 % of architecture section 4.3. A design above the
bound doubles both quads' parallel counts, up to three times.

2.5 THD estimate
----------------

Each quad's third harmonic current is a cubic term of its own differential
voltage and is injected at the virtual ground it feeds. The BP output at 3*f0
follows from the ideal loop. For G2 = G3 = w0*C and C1 = C2 this is the quad's
HD3 less 12.05 dB at Q = 10. The quad HD3 is read from the quad HD3 table at
the corner, VC2 - VCM and the tuned VC1 - VC2. HD2 is left out, since the
filter is fully differential.

2.6 Output-current floor
------------------------

Each op-amp output drives the terminal conductance F*G of the quads on it and
the integrating capacitor, so the peak current per side at 1 Vpp is
0.25 V times the magnitude of F*sum(G) + j*w0*(C + 1 pF). Class-A output stages biased at that
peak in both op-amps set a floor of the supply current. The floor leaves out
the first stages, CMFB and bias. A target whose floor is above the supply row
ends with an error and writes nothing, which a dynamic range of 69 dB does.
The floor is not a lower bound for a class-AB output stage.

3 Design point
==============

The table below gives the design point of design/biquad.toml, from ``make
point`` at commit 392f2be.

=================================  ==================================================
Item                               Value
=================================  ==================================================
VCM, VC2                           0.75 V, 2.08 V
Unit                               sg13_hv_nmos, W 1.5 um, L 2.83 um, one finger
czarnul_quad_f0 (G2, G3)           10 parallel x 1 series units per device
czarnul_quad_q (G1, G4)            2 parallel x 2 series units per device
Ratio G2/G1 and G2/G4              10.000, rounding error 0
C1 = C2                            53 x cap_cmim 25.77 um x 25.77 um, 53.01 pF at typ
THD margin                         7.5 dB at 1 Vpp, -7.8 dB at 2 Vpp (stretch row)
Q spread, 3 sigma                  2.53 % (ff)
Output-current floor               1.40 mA (ff), budget 2.0 mA
=================================  ==================================================

The corner table of the same run follows. Window is the share of the room
between VC2 and the lower of VDD and 3.0 V that VC1 - VC2 uses. THD is
estimated at the three corners of the specification only.

=================  ===  =====  =====  ========  =======  =========  ======  ====  =======  =========
Point              MOS  Temp   VDD    C         VC1      VC1 - VC2  Window  F     dr       THD
=================  ===  =====  =====  ========  =======  =========  ======  ====  =======  =========
tt                 tt   27 C   3.3 V  53.01 pF  2.527 V  0.447 V    49 %    3.09  69.6 dB  -60.5 dBc
ss                 ss   85 C   3.0 V  58.32 pF  2.805 V  0.725 V    79 %    2.40  70.3 dB  -63.6 dBc
ff                 ff   -40 C  3.6 V  47.71 pF  2.333 V  0.253 V    28 %    4.34  68.7 dB  -57.5 dBc
slow cold          ss   -40 C  3.0 V  58.32 pF  2.444 V  0.364 V    40 %    2.87  71.4 dB  n/a
fast hot, low VDD  ff   85 C   3.0 V  47.71 pF  2.585 V  0.505 V    55 %    3.33  68.0 dB  n/a
slow MOS, small C  ss   85 C   3.0 V  47.71 pF  2.663 V  0.583 V    63 %    2.72  68.9 dB  n/a
fast MOS, large C  ff   -40 C  3.6 V  58.32 pF  2.388 V  0.308 V    34 %    3.74  70.3 dB  n/a
=================  ===  =====  =====  ========  =======  =========  ======  ====  =======  =========

The sizer takes under 10 s on one core.

4 Prediction check
==================

The bench benches/filter_ideal.sp (``make predict``, run by
lanbiquad.predict) is the filter schematic with the sized quad cells, the MIM
arrays of the design point and a bench-only ideal fully differential op-amp
(differential gain 1e6, output common mode at VCM, noiseless). At each corner
it measures f0 at the predicted VTUNE, then tunes f0 by the search of
architecture section 8 (bracket check, six secant steps from the predicted
VTUNE, bounded to V(VC2) + 10 mV to VDD, left-half-plane check) and measures
Q and the BP gain from an AC sweep, the integrated BP noise from 1 kHz to
10 MHz and HD3 of a 1 MHz tone at 1 Vpp and 2 Vpp BP output. The table below
gives the results of ``make predict`` at commit 392f2be against the sizer's
prediction. f0 at VTUNE is read at the predicted VTUNE, before tuning. HD3 and
the sizer's THD estimate are at 1 Vpp. The sizer's noise is given without its
op-amp share.

======  ===========  ===========  ======  =========  ========  ============  =========  ==========
Corner  f0 at VTUNE  Tuned VTUNE  Q       Gain       Noise     Noise, sizer  HD3        THD, sizer
======  ===========  ===========  ======  =========  ========  ============  =========  ==========
tt      0.99993 MHz  2.5266 V     10.004  +0.003 dB  103.4 uV  103.1 uV      -63.7 dBc  -60.5 dBc
ss      0.99982 MHz  2.8056 V     10.006  +0.005 dB  95.0 uV   94.7 uV       -66.5 dBc  -63.6 dBc
ff      1.00036 MHz  2.3327 V     10.002  +0.002 dB  113.8 uV  113.6 uV      -60.7 dBc  -57.5 dBc
======  ===========  ===========  ======  =========  ========  ============  =========  ==========

f0 at the predicted VTUNE is within 0.04 % of 1 MHz and Q within 0.06 % of the
predicted 10, against the 3 % of the check. The THD estimate is 2.9 dB to
3.2 dB above the simulated HD3, so it errs on the safe side. At 2 Vpp the
filter gives -45.6 dBc (tt) and -53.3 dBc (ss), and at ff the BP output does
not reach 2 Vpp at 1 MHz within three times the input that 0 dB of gain would
need. f0 falls as the swing grows, because the large-signal conductance of the
quads drops, by about 1.2 % to 1.6 % at 1 Vpp, so the 1 MHz tone lies below
the peak of the detuned filter. The ff case is the strict xfail
``lanbiquad:misses:bp_2vpp_ff`` of tests/test_predict.py.

5 Tests
=======

The tests of the sizer are in tests/test_sizing.py, tests/test_budgets.py,
tests/test_quadhd3.py and tests/test_predict.py. The table below names the
test for each figure that signoff does not simulate again, and its reference.

====================  ================================================  ==============================================
Figure                Test                                              Reference
====================  ================================================  ==============================================
Noise                 ``test_noise_against_hand_value_and_margin``,     hand calculation of 2kT(2Q + 2)F/C, the .noise
                      ``test_quad_noise_agrees``                        run of the prediction bench within 3 %
F                     ``test_excess_against_hand_value``,               1 + 2*Vov2/(VC1 - VC2) within 5 %, the quad
                      ``test_excess_matches_sizer``                     bench within 2 %
THD estimate          ``test_bp_hd3_against_closed_form`` and the       closed form of section 2.5, the filter's HD3
                      tests of tests/test_budgets.py,                   within -1 dB to +6 dB
                      ``test_thd_estimate_is_safe_and_close``
Window position       ``test_window_position_against_hand_value``,      G/(10 K' W/L) within 5 %, one L grid step
                      ``test_one_grid_step_longer_breaks_the_window``   longer leaves the 80 % window
Quad HD3              tests/test_quadhd3.py                             the quad bench within 1 dB
Q spread              tests/test_budgets.py                             a 40-sample Monte Carlo of czarnul_quad_q
====================  ================================================  ==============================================

The worst-corner picks are tested with unequal values in both orders: the
noise pick in tests/test_budgets.py, the VC2 choice with made-up HD3 where tt
and then ff is the worse corner, and the whole sizer with the corner table
reversed, which gives the same design point.
