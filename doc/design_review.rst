=====================================
Design review table
=====================================

1 Findings of the first review
==============================

The design review of the biquad plan found eleven faults (DR-1 to DR-11). Each
row below names the test or run that closes the finding, its state, and the
row of signoff/pending under which it stays open. The locked pending list
admits no new ``lanbiquad:review:`` rows (``signoff lock`` fails on one), so an
open finding is carried by the existing row of the part that must close it,
and that row's reason names the finding where the part is not built yet.

====.. list-table::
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
tests/test_review_cases.py -rxX`` (24 passed, 1 xfailed) at commit 4340590.
The values were printed by running the same decks through the same helper.
No bench of case 2 was run, because none exists.
