=====================================
Design review table
=====================================

1 Findings of the first review
==============================

The design review of the biquad plan found eleven faults (DR-1 to DR-11). Each
row below names the test or run that closes the finding, its state, and the
row of signoff/pending under which it stays open. The locked pending list
admits no new ``lanbiquad:review:`` rows (``signoff lock`` fails on one), so an
open finding is carried by the existing row of the part that must close it.
The reasons of the sizer rows, of the czarnul_gate_asymmetric row and of spec
row pm name the findings that they carry.

========  =======================================  ===========================================  ========  ===========================================
Finding   Subject                                  Closing test or run                          State     Open under
========  =======================================  ===========================================  ========  ===========================================
DR-1      tuning search, sign change below VC2     tune bench at ff with a logged VTUNE sweep,  open      biquad:spec:f0, lanbiquad:sizer:quads
                                                   a growing 50 us transient at VTUNE = 2.0 V,
                                                   a unit test of the search on a V-shaped map
DR-2      op-amps drive F*G                        sizer test of the load current against a     open      lanbiquad:sizer:opamp, biquad:spec:idd
                                                   quad operating point at 0.25 V peak; idd
                                                   of the op bench at all corners
DR-3      fixed bias spreads the Q ratio           predicted Q ratio against simulated, tt,     open      lanbiquad:sizer:prediction
                                                   ss, ff, within 3 %
DR-4      G4 = G1 turns pre-distortion into gain   sizer test of 0 +- 0.1 dB; gain_db of the    open      lanbiquad:sizer:quads, biquad:spec:gain
                                                   tune bench
DR-5      K' depends on width                      both quads from one unit                     partly    lanbiquad:sizer:quads
                                                   (tests/test_netlist.py); G_f0/G_q of the
                                                   netlists is 10.000 against a unit ratio of
                                                   10 at tt, ss, ff and both VC1 points
                                                   (tests/test_quad_ratio.py passes at
                                                   221ec83, section 1.1); the extracted ratio
                                                   waits for the quad bench of issue 3
DR-6      no loop-gain probe inside the extracted  splice unit tests and one comparison with a  open      biquad:spec:pm, biquad:spec:pm_cm
          biquad                                   single-pole macro
DR-7      a swapped gate pair is no THD fault      signoff sim of the thd bench on the patched  open      lanbiquad:faults:czarnul_gate_asymmetric
                                                   copy, then the [[fault]]
DR-8      a fault before its row passes fails CI   the faults check in CI                       partly    biquad:faults:q_quad_half_width
DR-9      CI budget without margin                 measured step times in doc/flow.rst          partly    biquad:spec rows, whose benches add time
DR-10     worst noise corner is ff at -40 C        sizer test with unequal corners in both      open      lanbiquad:sizer:capacitors, biquad:spec:dr
                                                   orders; noise bench at three corners
DR-11     THD margin is thin                       quad HD3 at three corners against the        open      lanbiquad:sizer:quads, biquad:spec:thd
                                                   sizer's table; thd bench margin
========  =======================================  ===========================================  ========  ===========================================

DR-8 is closed for q_quad_half_width: the fault is a [[fault]] of
signoff/biquad.toml and stays pending while row q has no bench. The pending
row of czarnul_gate_asymmetric was dropped, because signoff fails a pending
row under which nothing fails and the fault's part, one G3 quad of the biquad,
is not drawn yet. That fault can therefore be added only once row thd passes.

1.1 Quad ratio of the netlists
------------------------------

DR-5 is closed for the netlists and stays open for the layout. The ratio test
places czarnul_quad_f0 and czarnul_quad_q side by side with the same bias
(VCM = 0.75 V, VC2 = 2.05 V) and sets VC1 to VC2 + 0.5 V and then to
VC2 + 1.0 V. Each quad is driven by a 1 V differential AC source at INP and INN
while OUTP and OUTN are held at VCM, and the differential output current gives
its conductance. The unit-count ratio of the design point is 10, from 10
parallel units per device in the f0 quad against 2 parallel strings of 2 units
in the Q quad. The limit is 1 %.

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
quads, whose ratio is left to the quad bench of issue 3. The figures come from
``PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk python3.11 -m pytest -q
tests/test_quad_ratio.py`` (25 passed) at commit 221ec83.

2 Cases of the second review
============================

The second review of the plan, Cases from a second review of the plan,
raised three cases. The table below gives each case, the shortest simulation
that shows it, the result, its state and the pending row that carries it.
Section numbers are those of the lanbiquadsizer architecture. The reasons of the pending rows name these cases
as review cases 7.1 to 7.3.

.. list-table::
   :header-rows: 1
   :widths: 5 24 26 29 9 12

   * - Case
     - Fault
     - Shortest run
     - Result
     - State
     - Open under
   * - 1
     - A replica quad used as the constant-gm resistor presents
       ga + gb = F*G, so gm1 follows F*G instead of G (sections 2.3, 2.2
       and 4.4).
     - ``test_replica_terminal_conductance_tracks_g``, an operating point of
       czarnul_quad_f0 tuned to G = w0*C at tt, ss and ff, with one input
       driven and the other terminals at VCM.
     - (ga + gb)/G is 2.80 at tt, 2.22 at ss and 3.82 at ff (max/min 1.72),
       so the case holds. The test is a strict xfail listed as
       ``lanbiquad:misses:replica_quad_terminal_tracking``. The bias cell
       must sense ga - gb with both replica outputs held at VCM.
     - open
     - ``lanbiquad:cells:opamp_fd``
   * - 2
     - No bench powers the block up, so a tracking bias that never starts
       passes every row (section 8).
     - None. The op-amp and its bias are not drawn yet.
     - A transient bench is needed that ramps VDD from 0 V at the corners
       and at slow cold, then steps VTUNE from below VC2 to its tuned value.
       Supply current and output common mode must reach their
       operating-point values.
     - not built yet
     - ``lanbiquad:cells:opamp_fd``
   * - 3
     - The Q loss from finite op-amp gain leaves out F at the virtual
       grounds and comes out about three times too small (section 4.4).
     - ``test_q_follows_finite_gain_model`` and
       ``test_q_loss_is_missed_without_excess_factor``, a Tow-Thomas loop of
       transistor quads with ideal op-amps of A0 = 300 and 100 at tt, ss
       and ff.
     - 1/Q rises by F*(G1+G2+G3+G4)/(G*A0). Simulated Q is within 0.11 % of
       the model with F and 8 % to 34 % below the model without it (table
       below). The model is ``finite_gain`` in lanbiquad.equations. The
       minimum A0 of the sizer is not built yet.
     - handled in the equations, open for the sizer
     - ``lanbiquad:sizer:opamp``

The Q figures of case 3 are listed below. The loop is tuned to 1 MHz at each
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

The figures of cases 1 and 3 come from
``PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk python3.11 -m pytest -q
tests/test_review_cases.py -rxX`` (24 passed, 1 xfailed) at commit 221ec83.
The values were printed by running the same decks through the same helper.
No bench of case 2 was run, because none exists.
