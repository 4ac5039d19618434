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
                                                   netlists at tt, ss, ff within 1 %
                                                   (tests/test_quad_ratio.py)
DR-6      no loop-gain probe inside the extracted  splice unit tests and one comparison with a  open      biquad:spec:pm, biquad:spec:pm_cm
          biquad                                   single-pole macro
DR-7      a swapped gate pair is no THD fault      signoff sim of the thd bench on the patched  open      lanbiquad:faults:czarnul_gate_asymmetric
                                                   copy, then the [[fault]]
DR-8      a fault before its row passes fails CI   the faults check in CI                       partly    biquad:faults:q_quad_half_width
DR-9      CI budget without margin                 measured step times in doc/flow.rst          partly    every issue that adds a bench reruns it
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
