=====================================
Design review table
=====================================

1 Findings of the first review
==============================

The design review of the biquad plan found eleven faults (DR-1 to DR-11). Each
row below names the test or run that closes the finding and its state. Every
finding that is not closed has its own row ``lanbiquad:review:DR-N`` in
signoff/pending, whose reason names the part that will close it, and the last
column of the table names that row. The row is dropped once its test or run
passes.

========  =======================================  ===========================================  ========  ===========================================
Finding   Subject                                  Closing test or run                          State     Open under
========  =======================================  ===========================================  ========  ===========================================
DR-1      tuning search, sign change below VC2     tune bench at ff with a logged VTUNE sweep,  partly    lanbiquad:review:DR-1
                                                   a growing 50 us transient at VTUNE = 2.0 V,
                                                   a unit test of the search on a V-shaped map
                                                   (sections 1.3 and 1.4)
DR-2      op-amps drive F*G                        sizer test of the load current against a     partly    lanbiquad:review:DR-2
                                                   quad operating point at 0.25 V peak (not
                                                   built yet), F of the f0 quad
                                                   (section 1.3), idd of the op bench at tt,
                                                   ss and ff, 1.25 mA to 1.44 mA at 3.3 V
                                                   against 1.6 mA (datasheet Op-amp and
                                                   bias cell, section 4.2)
DR-3      fixed bias spreads the Q ratio           predicted Q ratio against simulated, tt,     open      lanbiquad:review:DR-3
                                                   ss, ff, within 3 %, so far against
                                                   two-stage macros and the design op-amp
                                                   on the study bench (section 3.1)
DR-4      G4 = G1 turns pre-distortion into gain   sizer test of 0 +- 0.1 dB with the lead,     partly    lanbiquad:review:DR-4
                                                   the design op-amp's gain on the study
                                                   bench (section 3.1), the BP gain of the
                                                   lead bench with the transistor op-amps,
                                                   -0.047 dB to +0.068 dB at tt, ss and ff
                                                   on the extracted quads (datasheet Op-amp
                                                   and bias cell, section 4.2), gain_db of
                                                   the tune bench with the transistor
                                                   op-amp (section 1.4)
DR-5      K' depends on width                      both quads from one unit                     closed    none
                                                   (tests/test_netlist.py), G_f0/G_q of the
                                                   netlists at tt, ss, ff and both VC1 points
                                                   (tests/test_quad_ratio.py, section 1.1),
                                                   and the extracted ratio bench
                                                   benches/quad_ratio.sp under spec rows of
                                                   signoff/biquad.toml at tt, ss and ff
                                                   (section 1.2), the quad bench
                                                   (section 1.3) and the sizer (section 1.4)
DR-6      no loop-gain probe inside the extracted  splice unit tests and one comparison with a  open      lanbiquad:review:DR-6
          biquad                                   single-pole macro
DR-7      a swapped gate pair is no THD fault      signoff sim of the thd bench on the patched  open      lanbiquad:review:DR-7
                                                   copy, then the [[fault]]
DR-8      a fault before its row passes fails CI   the faults check in CI                       partly    lanbiquad:review:DR-8
DR-9      CI budget without margin                 measured step times in doc/flow.rst          partly    lanbiquad:review:DR-9
DR-10     worst noise corner is ff at -40 C        sizer test with unequal corners in both      partly    lanbiquad:review:DR-10
                                                   orders, noise bench at three corners
                                                   (section 1.4)
DR-11     THD margin is thin                       quad HD3 at three corners against the        partly    lanbiquad:review:DR-11
                                                   sizer's table, thd bench margin
                                                   (sections 1.3 and 1.4)
========  =======================================  ===========================================  ========  ===========================================

DR-8 is closed for q_quad_half_width: the fault is a [[fault]] of
signoff/biquad.toml and stays pending while row q has no bench. The pending
row of czarnul_gate_asymmetric was dropped, because signoff fails a pending
row under which nothing fails and the fault's part, one G3 quad of the biquad,
is not drawn yet. That fault can therefore be added only once row thd passes.
DR-9 stays partly open because the step times of doc/flow.rst cover only the
stages that exist, and the spec benches are not built yet.

1.1 Quad ratio of the netlists
------------------------------

The ratio test of the netlists places czarnul_quad_f0 and czarnul_quad_q side
by side with the same bias (VCM = 0.75 V, VC2 = 2.05 V) and sets VC1 to
VC2 + 0.5 V and then to VC2 + 1.0 V. Each quad is driven by a 1 V differential
AC source at INP and INN while OUTP and OUTN are held at VCM, and the
differential output current gives its conductance. The unit-count ratio of the
design point is 10, from 10 parallel units per device in the f0 quad against 2
parallel strings of 2 units in the Q quad. The limit is 1 %. Since this change
the test takes its expected ratio from the target Q of the filter instead of
the design point's own unit count, and v(vc1) from the run instead of the
deck's text (section 4).

The conductances at each corner are listed below.

======  ===========  =========  ===========  ===========  ========
Corner  Temperature  VC1 - VC2  G_f0         G_q          G_f0/G_q
======  ===========  =========  ===========  ===========  ========
tt      27 C         0.5 V      260.840 uS   26.0840 uS   10.000
tt      27 C         1.0 V      490.094 uS   49.0094 uS   10.000
ss      85 C         0.5 V      182.609 uS   18.2609 uS   10.000
ss      85 C         1.0 V      341.890 uS   34.1890 uS   10.000
ff      -40 C        0.5 V      414.971 uS   41.4971 uS   10.000
ff      -40 C        1.0 V      795.965 uS   79.5965 uS   10.000
======  ===========  =========  ===========  ===========  ========

The ratio equals 10 to the seven digits that ngspice prints. No unit carries DC
current at this operating point, so each unit sits at exactly the bias of its
counterpart in the other quad, and two units in series give exactly half the
conductance of one. The test therefore checks the unit counts and the wiring
of the netlists. It does not cover large-signal operation or the extracted
quads, whose ratio is held by the bench of section 1.2. The figures come from
``PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk python3.11 -m pytest -q
tests/test_quad_ratio.py`` (25 passed) at commit 221ec83.

1.2 Quad ratio after extraction
-------------------------------

In the first quad layouts the extracted ratio fell 1.1 % to 2.3 % below 10
(finding Q1 of section 4). The signal buses are now 1.2 um of Metal2 under
Metal3 and fed at their middle (Flow, section 2). The bench
benches/quad_ratio.sp runs the measurement of section 1.1 on the extracted
quads, and signoff holds the error of G_f0/G_q against the target Q within
0.5 % at every corner through the own rows quad_ratio_500mv and
quad_ratio_1000mv. The figures below come from ``signoff run
signoff/biquad.toml`` in a clean clone of commit 5a23220, read from the run
logs of the bench.

======  ===========  =========  ===========  ===========  ========  ========
Corner  Temperature  VC1 - VC2  G_f0         G_q          G_f0/G_q  Error
======  ===========  =========  ===========  ===========  ========  ========
tt      27 C         0.5 V      260.262 uS   26.0542 uS   9.9893    -0.107 %
tt      27 C         1.0 V      488.660 uS   48.9355 uS   9.9858    -0.142 %
ss      85 C         0.5 V      182.314 uS   18.2457 uS   9.9922    -0.078 %
ss      85 C         1.0 V      341.169 uS   34.1518 uS   9.9898    -0.102 %
ff      -40 C        0.5 V      413.612 uS   41.4270 uS   9.9841    -0.159 %
ff      -40 C        1.0 V      792.421 uS   79.4138 uS   9.9784    -0.216 %
======  ===========  =========  ===========  ===========  ========  ========

The error is largest at ff and 1.0 V, where F*G of the f0 quad is largest. A
run on the extracted netlists of the same layouts, with the resistors of one
quad or one net set to 1 mohm at a time, split the error at ff as follows. The
wiring of the f0 quad alone gives -0.33 % at 0.5 V and -0.45 % at 1.0 V, about
a quarter from each signal net, and the wiring of the Q quad alone gives
+0.17 % and +0.23 %. A hand estimate puts about half of the f0 share in the
distributed bus resistance and the rest in the resistance at the two ends of
each unit, which a Q unit in a series string sees only once. The gate nets carry no current and add
nothing. The split was run by a scratch script and is not part of the tests.

The schematic netlists give G_f0 = 260.840 uS and G_q = 26.0840 uS at tt and
VC1 - VC2 = 0.5 V. The hand value from the unit data of
tests/cases/unit_triode.sp (K' = 138.4 uA/V2, W/L = 1.5/4, so 51.9 uS/V per unit)
is 10 * 51.9 uS/V * 0.5 V = 259.5 uS and 25.95 uS, 0.5 % below the
simulation. ``test_conductance_against_hand_value`` holds the two within 2 %.

The sized quads of commit 392f2be have a unit L of 2.83 um, so each unit
conducts 41 % more and the wiring takes a larger share. At the sized bias
(VC2 = 2.08 V) the extracted ratio error is -0.148 % and -0.193 % at tt,
-0.108 % and -0.139 % at ss and -0.221 % and -0.294 % at ff, for
VC1 - VC2 = 0.5 V and 1.0 V, from ``make quadchar`` at that commit. The
bench of signoff passes its 0.5 % rows at every corner.

1.3 Quad bench
--------------

The quad bench benches/quad_char.sp (``make quadchar``, run by
lanbiquad.quadchar) measures both quads at tt 27 C, ss 85 C and ff -40 C,
once on the schematic netlists and once on the netlists that ``signoff
extract`` writes, with the outputs held at VCM. The table below gives the runs
of commit bbbcaa0, on the provisional quads (unit L 4 um, VCM = 0.75 V,
VC2 = 2.05 V, C = 40 pF), all in tests/test_quadchar.py. Since the sizer
exists the bench runs at the sized design point, and the datasheet Device and
quad characterisation gives its figures.

========  ==============================================  =================================================
Finding   Test                                            Result
========  ==============================================  =================================================
DR-1      ``test_g_changes_sign_at_vc2``                  G of both quads changes sign within 3 mV of
                                                          VTUNE = VC2 and is negative below it, at every
                                                          corner on both netlists
DR-1      the search cases ``test_search_*``              the bench's secant search stops with an error on
                                                          a V-shaped map that its window does not bracket
DR-2      ``test_excess_matches_review``, now             F = (ga + gb)/(ga - gb) of the f0 quad at
          ``test_excess_matches_sizer``                   G = w0*C is 2.796 (tt), 2.217 (ss) and 3.823
                                                          (ff), within 2 % of the review's figures
DR-5      ``test_ratio_is_unit_ratio``                    G_f0/G_q within 1 % of 10 on both netlists at
                                                          VC1 - VC2 = 0.5 V and 1.0 V
DR-11     ``test_hd3_worst_at_ff``,                       HD3 of the f0 quad at 1 Vpp and VC2 - VCM = 1.3 V
          ``test_hd3_at_design_bias_meets_plan``          is -48.2 dBc (tt), -51.4 dBc (ss) and -45.3 dBc
                                                          (ff), worst at ff at every VC2 - VCM
========  ==============================================  =================================================

DR-1 stays partly open because the tune bench of the filter and its search do
not exist yet, and the search cases above test the bench's own search. DR-2
stays partly open because the sizer test of the load current against a quad
operating point is not built. The op bench measures idd at tt, ss and ff
(datasheet Op-amp and bias cell, section 4.2). DR-11 stays partly open because
the thd bench of the filter is not built. The HD3 of a single quad at the
design bias is above the -50 dBc of the thd row at tt and ff, at the
provisional design as at the sized one, which the test keeps as the strict
xfail ``lanbiquad:misses:quad_hd3_1vpp``. The row itself is measured at the BP
output, where the architecture expects the quads' third harmonic to be
attenuated by the filter. The figures come from ``make quadchar`` and
``python3.11 -m pytest -q tests/test_quadchar.py`` at commit bbbcaa0.

1.4 Sizer
---------

The sizer (datasheet Sizer) and its prediction bench of the filter with ideal
op-amps name the findings as listed below. The tests are in
tests/test_sizing.py, tests/test_budgets.py and tests/test_predict.py.

========  ==================================================  ==============================================
Finding   Test                                                Result
========  ==================================================  ==============================================
DR-1      ``test_v_shaped_map_tunes_above_vc2``,              the prediction bench's search stays within
          ``test_v_shaped_map_never_steps_below_window``,     V(VC2) + 10 mV to VDD and refuses a map that
          ``test_v_shaped_map_not_bracketed_is_refused``      its window does not bracket
DR-4      ``test_bp_gain_is_zero_db``,                        G4 = w0*C/Q and G1 = G/Q_design give 0 dB,
          ``test_tuned_q_and_gain_agree``                     the bench +0.002 dB to +0.005 dB
DR-5      ``test_counts_for_ten``,                            both quads from one unit, G2/G1 = G2/G4 = 10
          ``test_point_holds_sizes_and_predictions``          with no rounding error
DR-10     ``test_worst_noise_either_order``,                  the worst T*F/C is the crossing fast hot, low
          ``test_noise_against_hand_value_and_margin``,       supply, and the sizer gives the same point
          ``test_reversed_corners_give_the_same_point``,      with the corner table reversed; the quads'
          ``test_quad_noise_agrees``                          noise agrees with .noise within 0.4 %
DR-11     ``test_thd_estimate_is_safe_and_close``             the estimate lies 3.2 dB to 3.4 dB above the
                                                              simulated BP HD3 at 1 Vpp
========  ==================================================  ==============================================

DR-10 names ff at -40 C as the worst noise point. With the sized quads the
largest T*F/C lies at the crossing fast hot, low supply (ff, 85 C, 3.0 V,
C -10 %), and the sizer sizes C there. DR-1, DR-4, DR-10 and DR-11 stay partly
open until the tune, noise and thd benches of the specification exist. The
figures come from ``make point predict`` and ``python3.11 -m pytest -q
tests/test_sizing.py tests/test_budgets.py tests/test_predict.py`` at commit
392f2be.

2 Findings of the second review
===============================

The second review of the plan raised three findings (DR-12 to DR-14). The table
below gives each finding, the shortest simulation that shows it, the result,
its state and the pending row that carries it. Section numbers are those of the
lanbiquadsizer architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 24 26 29 9 12

   * - Finding
     - Fault
     - Shortest run
     - Result
     - State
     - Open under
   * - DR-12
     - A replica quad used as the constant-gm resistor presents
       ga + gb = F*G, so gm1 follows F*G instead of G (sections 2.3, 2.2
       and 4.4).
     - ``test_replica_terminal_conductance_tracks_g``, an operating point of
       czarnul_quad_f0 tuned to G = w0*C at tt, ss and ff, with one input
       driven and the other terminals at VCM.
     - (ga + gb)/G is 2.80 at tt, 2.22 at ss and 3.82 at ff (max/min 1.72),
       so the case holds. The test is a strict xfail listed as
       ``lanbiquad:misses:replica_quad_terminal_tracking``. The bias cell
       opamp_bias of issue 12 uses no replica quad. Its Rb is a string of
       rppd units, so gm1 follows 1/Rb of the rppd units and not F*G, and
       its only quad unit is the diode of the VC2 replica, which carries no
       signal (datasheet Op-amp and bias cell, section 1.2). Its gm1/G at
       tt, ss and ff is not tabled yet.
     - partly, gm1/G not tabled, layout not drawn
     - ``lanbiquad:review:DR-12``
   * - DR-13
     - No bench powers the block up, so a tracking bias that never starts
       passes every row (section 8).
     - benches/opamp_powerup.sp under row opamp_startup of
       signoff/biquad.toml, run by signoff at tt, ss and ff on the
       schematics, and at slow cold by ``make powerup-cold``. VDD is ramped
       from 0 V in 10 us with IBIAS applied, and supply current and output
       common mode must hold their operating-point values within 20 us of
       the ramp's end.
     - Start-up 0 us at tt, ss and ff (datasheet Op-amp and bias cell,
       section 4.2), and at slow cold (0.847 mA at the end). In scratch runs with PS2 of the start-up branch held
       off, the bias cell stays at zero current at tt, ss and ff and the
       deck prints no start-up time, so the bench detects a missing
       start-up. The bench holds no quads, so the step of VTUNE from below
       VC2 to its tuned value is not covered.
     - partly, no VTUNE step
     - ``lanbiquad:review:DR-13``
   * - DR-14
     - The Q loss from finite op-amp gain leaves out F at the virtual
       grounds and comes out about three times too small (section 4.4).
     - ``test_q_follows_finite_gain_model`` and
       ``test_q_loss_is_missed_without_excess_factor``, a Tow-Thomas loop of
       transistor quads with ideal op-amps of A0 = 300 and 100 at tt, ss
       and ff. For the sizer, ``test_a0_minimum_against_hand_value``,
       ``test_a0_minimum_just_past_the_loss`` and
       ``test_a0_minimum_follows_f_at_every_corner`` in
       tests/test_requirement.py, and ``test_ideal_limit_meets_finite_gain_with_f``
       in tests/test_loopmodel.py.
     - 1/Q rises by F*(G1+G2+G3+G4)/(G*A0). Simulated Q is within 0.11 % of
       the model with F and 8 % to 34 % below the model without it (table
       below). The model is ``finite_gain`` in lanbiquad.equations. The
       sizer's minimum A0 is the least A0 for a 2 % Q loss by that model
       with F, within 3 % of 2.2*Q*F/loss at every corner, and is 3432 (tt),
       2654 (ss) and 4855 (ff) for the design point.
     - closed; opamp_fd has a cascoded first stage, and its A0 after
       extraction is row opamp_a0
     - none

The Q figures of DR-14 are listed below. The loop is tuned to 1 MHz at each
corner, where its Q with A0 = 10^6 is 10.01. F is the excess factor
(ga + gb)/G of the quads at the tuned point.

======  =====  ====  ===========  ==============  =================
Corner  F      A0    Q simulated  Q model with F  Q model without F
======  =====  ====  ===========  ==============  =================
tt      2.80   300   8.309        8.303           9.318
tt      2.80   100   6.207        6.203           8.201
ss      2.22   300   8.614        8.605           9.318
ss      2.22   100   6.737        6.731           8.201
ff      3.82   300   7.820        7.816           9.318
ff      3.82   100   5.448        5.447           8.201
======  =====  ====  ===========  ==============  =================

The figures of DR-12 and DR-14 come from
``PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk python3.11 -m pytest -q
tests/test_review_cases.py -rxX`` (24 passed, 1 xfailed) at commit 221ec83.
The values were printed by running the same decks through the same helper.
The minimum A0 of the sizer comes from the design point written by the sizer
with the code of commit 4a27a6f (datasheet Gain-bandwidth study, section 9).
The figures of DR-13 at tt, ss and ff come from ``signoff run
signoff/biquad.toml`` with the code of commit 1580b06 (datasheet Op-amp and
bias cell, section 4.2), the run at slow cold from ``make powerup-cold`` with
the same code, and the runs with PS2 held off were scratch runs, not
committed commands.

3 Review of the compensation plan
=================================

The study of gain-bandwidth against supply current found DR-15 and changed the
plan to integrators with a phase-lead resistor Rc in series with each
integrating capacitor. A review of the changed plan found DR-16 to DR-19. Each
finding is listed below with its failing case, the test that closes it, its
state and its pending row.

.. list-table::
   :header-rows: 1
   :widths: 7 38 33 8 14

   * - Finding
     - Failing case
     - Closing test
     - State
     - Open under
   * - DR-15
     - At the gain-bandwidth that fits the supply (53 to 75 MHz) a two-pole
       op-amp model in the filter gives Q of 13.6 to 16.9 for a target of 10,
       which no bias scheme holds inside 9 to 11.
     - Q with and without the lead, the model against the study bench at
       tt, ss and ff (section 3.1). The tracking tolerance of the sizer's
       requirement against the first-order sensitivity of Q to the error of
       Rc (``test_tracking_ends_against_first_order``,
       ``test_tracking_tolerance_is_the_least_end``). Then the tracking of
       Rc*C*wt in the op-amp benches (issue 12). With one Rc for tt, ss and
       ff, the lead bench on the transistor filter gives Q of 9.997 to
       10.092, within 0.95 % of each other, and gm*Rb of the bias cell's
       diode PA moves by -3.9 % to +4.7 % against tt (datasheet Op-amp and
       bias cell, section 5.3). The crossings are not run.
     - partly
     - ``lanbiquad:review:DR-15``
   * - DR-16
     - Rc set from gm1/Cc misses the lag of the loaded two-stage integrator,
       so Q reaches 11.47 to 12.87 where a two-pole model predicts 10.07 to
       10.12.
     - The two-stage model against a two-stage macro in the filter at tt, ss
       and ff (issue 11), and the design op-amp on the study bench against
       the sizer (``test_design_op_amp_agrees_with_the_sizer``), then
       against the transistor op-amp (issue 12). In the filter loop of the
       lead bench the transistor op-amp needs more lead than the two-stage
       macro predicts. With the macro's Rc of 46.5 Ohm the BP gain is
       +0.63 dB to +1.10 dB on the extracted quads, against -0.09 dB to
       +0.09 dB predicted with the macro. ``make lead`` therefore sets Rc on
       the filter with the transistor op-amps and the extracted quads. Its
       60.6 Ohm, 30 % above the macro's, gives Q of 9.997 to 10.092 and
       -0.047 dB to +0.068 dB at tt, ss and ff on signoff's lead bench
       (datasheet Op-amp and bias cell, sections 3.2 and 5.2). The crossings
       are not run, and the op-amps are held as schematics.
     - partly
     - ``lanbiquad:review:DR-16``
   * - DR-17
     - A triode-MOS Rb of 8.0 to 17.6 kohm over the corners forces wt from 41
       to 109 MHz and about 1.87 mA of op-amp current at ff.
     - The rppd corner scaling of the macro in the sizer's requirement
       (``test_macro_follows_rb_and_the_mim_corner``,
       ``test_lead_factor_holds_at_every_corner``). Then supply current and
       phase margin of the op-amp benches at tt, ss and ff, and Rc*C*wt at
       every corner (issue 12). Rb of opamp_bias is 6 rppd units, 6.0 kOhm
       at tt. The op bench gives 1.25 mA to 1.44 mA at 3.3 V and the loop
       probe, split at the output devices' drains, 99.0 deg to 100.6 deg at
       tt, ss and ff with the Rc of 60.6 Ohm set on the filter. With that Rc and gm1 taken as four times the gm of
       PA on the lead bench, Rc*C*gm1/Cc is 1.94 at tt, 1.86 at ss and 2.03
       at ff (datasheet Op-amp and bias cell, sections 4.2 and 5.2). The
       crossings are not run.
     - partly
     - ``lanbiquad:review:DR-17``
   * - DR-18
     - The loop-probe rule also picks a MOS compensation element or a CMFB
       sense device on the output net, so the probe can split a loop instead
       of breaking it without an error.
     - Splice unit cases of the loop bench with a compensation element and a
       MOS sense network on the output net.
     - open
     - ``lanbiquad:review:DR-18``
   * - DR-19
     - A triode NMOS Rb is off near VDD in a PMOS constant-gm cell, and the
       NMOS cell that can be built tracks only to about +- 4 %.
     - gm1*Rb of the bias cell at tt, ss, ff and the crossings (issue 12).
       opamp_bias is a PMOS cell with Rb of rppd units. The lead bench
       prints gm*Rb of its diode PA, 0.871 (tt), 0.838 (ss) and 0.912 (ff),
       -3.9 % to +4.7 % against tt. With one Rc set on the filter, the
       tuned BP gains of tt, ss and ff lie within 0.115 dB of each other
       (datasheet Op-amp and bias cell, section 5.3). No row holds gm*Rb
       yet, and the crossings are not run.
     - partly
     - ``lanbiquad:review:DR-19``

The figures in the failing cases are those of the review. The plan makes Rb
and Rc of rppd units, which is the fix of DR-17 and DR-19. The sizer's
requirement moves its macro to each corner by the rppd and MIM corners, so wt
runs from 74.4 MHz (ss) to 111.1 MHz (ff) while Rc*C*wt stays 1.485, and the
supply estimate is at most 1.40 mA in the design point written with the code
of commit 4a27a6f (datasheet Gain-bandwidth study, section 9). The
transistor cells of issue 12 show the fix in simulation at tt, ss and ff.
opamp_bias has Rb of 6 rppd units, the op bench draws at most 1.44 mA at
3.3 V, and gm*Rb of the cell's diode PA moves by -3.9 % to +4.7 % against tt.
The Rc that ``make lead`` sets on the transistor filter is 30 % larger than
the macro's, and Rc*C*gm1/Cc with it lies between 1.86 and 2.03 at the
corners (datasheet Op-amp and bias cell, sections 4.2, 5.2 and 5.3).

3.1 Loop model, study bench and op-amp requirement
--------------------------------------------------

The loop model lanbiquad.loopmodel, the study bench of the filter with a
two-stage Miller macro and the op-amp requirement of the sizer (datasheet
Gain-bandwidth study) name DR-3, DR-4 and DR-14 to DR-17 as listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Finding
     - Test
     - Result
   * - DR-3
     - ``test_model_agrees_with_bench_where_q_ratio_is_below_limit``
       (tests/test_gbw_study.py)
     - the model's Q after tuning within 3 % of the bench's at tt, ss and ff
   * - DR-3
     - ``test_design_op_amp_agrees_with_the_sizer``
       (tests/test_gbw_study.py)
     - the design op-amp's Q on the study bench within 3 % of the sizer's at
       tt, ss and ff
   * - DR-4
     - ``test_bp_gain_with_the_lead_within_dr4`` (tests/test_requirement.py)
     - the sizer's BP gain with the lead and the design op-amp within
       0 +- 0.1 dB at tt, ss and ff
   * - DR-4
     - ``test_design_op_amp_agrees_with_the_sizer``
       (tests/test_gbw_study.py)
     - the bench's BP gain with the design op-amp within 0 +- 0.1 dB and
       within 3 % of the sizer's
   * - DR-14
     - ``test_ideal_limit_meets_finite_gain_with_f``
       (tests/test_loopmodel.py)
     - the model meets the finite-gain form with F
   * - DR-14
     - ``test_a0_minimum_against_hand_value``,
       ``test_a0_minimum_just_past_the_loss``,
       ``test_a0_minimum_follows_f_at_every_corner``
       (tests/test_requirement.py)
     - the minimum A0 within 3 % of 2.2*Q*F/loss, by hand and at every
       corner, worst where F is highest, and the Q loss on either side of it
   * - DR-15
     - ``test_q_ratio_against_hand_calculation``,
       ``test_tracking_error_falls_with_rc`` (tests/test_loopmodel.py)
     - Q with and without the lead against the hand form of architecture
       section 4.4, and Q against the tracking error of Rc
   * - DR-15
     - ``test_tracking_ends_against_first_order``,
       ``test_tracking_tolerance_is_the_least_end``
       (tests/test_requirement.py)
     - the errors of Rc below and above at which Q lies 4 % from the ideal
       Q, within 10 % of the first-order estimate in which Q_ideal/Q rises
       by 2*Q*w0*Rc*C per unit error, at every corner, and the tolerance the
       least of them
   * - DR-16
     - ``test_loaded_integrator_needs_more_lead`` (tests/test_loopmodel.py),
       ``test_model_agrees_with_bench_where_q_ratio_is_below_limit``
       (tests/test_gbw_study.py)
     - the loaded two-stage integrator needs a larger Rc than 1/(wt*C), and
       the model meets the two-stage macro in the filter
   * - DR-16
     - ``test_design_op_amp_agrees_with_the_sizer``
       (tests/test_gbw_study.py)
     - the design op-amp on the study bench meets the sizer's Q, gain and
       f0 shift
   * - DR-17
     - ``test_macro_follows_rb_and_the_mim_corner``,
       ``test_lead_factor_holds_at_every_corner``
       (tests/test_requirement.py)
     - gm1, gm2, Rz, r1 and r2 follow Rb and wt follows Rb*Cc at ss and ff,
       and Rc*C*wt is the same at tt, ss and ff

Over every tuned point of the full sweep (``make gbw-study``) whose Q ratio is
below 1.5, 142 of them, the model meets the bench within 0.48 % in Q, 0.48 %
in BP gain and 0.04 % in f0 at the ideal VTUNE, with the code of commit
4a27a6f. The design op-amp on the study bench (``make gbw-short``, code of
commit 4a27a6f) meets the sizer within 0.18 % in Q and 0.02 dB in gain, and
its gains lie between -0.076 dB and +0.099 dB (datasheet Gain-bandwidth study,
sections 6 and 10). The sizer's minimum A0 now comes from the F-weighted loss.
opamp_fd with its cascoded first stage meets it on the open-loop bench at tt,
ss and ff, its least A0 of 5242 (ss) against the 4856 of row opamp_a0, so
DR-14 is closed. The A0 of the extracted op-amp will be held by row opamp_a0
once its layout is drawn. DR-4 stays partly open until the tune bench of the
filter runs with the transistor op-amp, and DR-15 until the tracking of
Rc*C*wt is run at the crossings, since the op-amp benches show it at tt, ss
and ff only. DR-16 and DR-17 are measured on the transistor op-amp and its
bias at tt, ss and ff, DR-16 with the extracted quads, and stay partly open
for the crossings (datasheet Op-amp and bias cell, sections 4.2 and 5.2). DR-3
stays open until the predicted Q ratio is held against the transistor op-amp
and its bias.

4 Findings of the quad probe
============================

A probe of the landed quads at ac8cb6d, tried as a new user would on a clean
clone, found the faults below (issue 9). Each is named by its item of the
issue. The table gives the failing case, its severity, the fix, the test that
covers it and its state. None of them has a pending row, because each is closed
in this change.

.. list-table::
   :header-rows: 1
   :widths: 5 27 14 20 24 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test
     - State
   * - Q1
     - On signoff's extracted quads (inputs and outputs at 0.75 V,
       VC2 = 2.05 V) G_f0/G_q was 9.887 at tt, 9.917 at ss and 9.834 at ff
       for VC1 - VC2 = 0.5 V, and 9.851 (tt) and 9.775 (ff) at 1.0 V,
       against 10.000 for the schematics. With every extracted resistor set
       to 1 mohm the ratio was 9.99998. About 26 ohm was in series with each
       f0 branch, from the 0.4 um Metal2 channel buses fed from one end.
     - High, because the Q error grows with F*G and is largest at ff.
     - The four channel buses are widened to 1.2 um, doubled in Metal3 over
       Metal2 with two rows of Via2, and fed at their middle, where their
       pins are labelled. Each unit strap is 0.29 um wide with two Via1.
     - benches/quad_ratio.sp under spec rows quad_ratio_500mv and
       quad_ratio_1000mv of signoff/biquad.toml (limit 0.5 % from the target
       Q), run by signoff at tt, ss and ff on the extracted quads, and a hand
       calculation from the unit conductance in tests/test_quad_ratio.py
       (section 1.2).
     - closed in this change
   * - Q2
     - The layout tests read the placement list, not the GDS. With row 2
       placed in reverse order the f0 quad's branch centroids spread over
       17 um, and every test passed.
     - Medium, because a misplaced or untied unit in the GDS would pass
       unseen.
     - The centroids of branches A to D and the tie-off of each dummy are
       taken from the built GDS by KLayout device extraction.
     - tests/test_layout.py, and the deliberate test bug
       tests/faults/reversed_row.patch applied to a copy, which must make the
       centroid test fail.
     - closed in this change
   * - Q3
     - Three tests could not fail for the faults they name. The bias test
       compared the deck's own string, the ratio test took its expected
       ratio from the design point that writes the netlists (so
       q_quad_half_width passed it), and the second half of
       test_metal_gap_just_past_closing repeated the case before it.
     - Medium, because each test passed on the fault it was meant to
       catch.
     - v(vc1) is taken from the run, the expected ratio from the Q of the
       filter target, and the second half is made the closed-Metal1 case.
     - test_run_bias_is_design_bias and
       test_conductance_ratio_is_target_q in tests/test_quad_ratio.py,
       test_metal_gap_just_past_closing in tests/test_guard_ring.py. With the
       q_quad_half_width patch applied to a copy and its netlists rebuilt,
       the ratio test failed at all six points.
     - closed in this change
   * - Q4
     - A closed ring with no VSS label passed the guard-ring check.
     - Low for the quads, whose ring is labelled VSS, but a latch-up and
       noise risk in the top cell.
     - The check demands that the strap of a ptap1 ring be on the net
       labelled VSS in the top cell, and that of an ntap1 ring on VDD.
     - New failing cases of the guard-ring check, a ring with no label and a
       ring labelled with another net.
     - closed in this change
   * - Q6
     - On a clean clone with a fresh Python 3.11, ``make`` stopped at the
       layout step with ``ModuleNotFoundError: No module named 'klayout'``,
       because ``make setup`` was a third command.
     - Medium, because the two commands of the README failed on a fresh
       machine.
     - ``make`` and ``make test`` install the packages through a stamp file
       that ``make setup`` writes.
     - .ci/run on a clean clone, which calls only ``make`` and ``make test``
       after its tool checks.
     - closed in this change

5 Findings of the filter assembly
=================================

A filter assembled from the shipped cells (issue 25) showed the document
fault below. Its figures are not the project's and are not repeated here.

.. list-table::
   :header-rows: 1
   :widths: 8 72 20

   * - Finding
     - Fault and correction
     - State
   * - A1
     - The datasheets stated dynamic range, the sizer's f0 prediction, the
       loop margins, the Q spread and the input drive beyond what the shipped
       cells give. Each statement now names its condition.
     - closed; misses in signoff/pending
