=====================================
Gain-bandwidth study
=====================================

1 Design
========

The study shows how a finite op-amp pulls f0 down and pushes Q up in the sized
filter, and how far the phase-lead resistor Rc in series with each integrating
capacitor takes that back. The loop model lanbiquad.loopmodel predicts f0, Q
and the BP peak gain with each op-amp modelled as a two-stage Miller
amplifier. The study bench benches/gbw_study.sp (``make gbw-study``, run by
``python3.11 -m lanbiquad.gbw_study``) simulates the same filter in ngspice
with the sized transistor quads and MIM arrays. The figures and tables below
set the model against the bench on the same macros.

The op-amp requirement of issue 11 item 3 is not built yet. The sizer still
takes the op-amp as ideal, and the design point holds no op-amp requirement.

2 Model
=======

The model solves the differential half circuit of the Tow-Thomas loop as a
nodal network G + sC at each frequency. Each quad is entered as its four
triode conductances from the gm/ID tables at the corner and VC1. Each terminal
of a quad sees ga + gb = F*G, and its transfer is ga - gb = G. G3 is fed from
the crossed LP outputs, so its transfer changes sign while both its terminals
still see F*G. The capacitors take the MIM value of the corner, Rc lies in
series with each of them, and each BP and LP pin carries 1 pF.

Each op-amp is a two-stage Miller half circuit: gm1 drives the first-stage
node (r1, c1), Cc with the nulling resistor Rz joins that node and the
output, and the inverting second stage (gm2, r2, c2) drives the output. The
figures of the study map to the elements by ``loopmodel.two_stage``, where
Gbp = F*(G1 + G2) is the conductance of the quads at each BP output at the
ideal-op-amp VTUNE of the corner:

- wt = gm1/Cc, so gm1 = wt*Cc
- Av2 = gm2/(1/r2 + Gbp), the second-stage gain into the BP load
- A0 = gm1*r1*Av2, so r1 = A0/(gm1*Av2)
- the second pole wp2 = gm2*Cc/(c1*c2t + Cc*(c1 + c2t)) sets c2, where c2t
  is c2 with the pin load
- Rz = 1/gm2, which moves the zero of Cc to infinity

Cc = 2 pF, c1 = 0.2 pF and r2 = 20 kOhm are fixed. The nominal macro is
wt = 2*pi*70 MHz, Av2 = 5, A0 = 2e4 and a second pole of 150 MHz. At tt it
has gm1 = 0.880 mS, r1 = 4.55 MOhm, Rz = 169 Ohm, gm2 = 5.92 mS and
c2 = 4.52 pF. With the lead, Rc = (1 + eps)/(wt*C). Without it, Rc is
1 mOhm, about the series resistance of the capacitor array.

The model reads the BP response on the sweep of the prediction bench and
tunes VC1 by the same search. The f0 shift is f0 at the VC1 of the ideal loop
against 1 MHz. The Q ratio is Q after tuning over the Q of the ideal loop from
the table model, which is 10.000 at every corner.

3 Bench
=======

The bench is the filter schematic with czarnul_quad_f0 and czarnul_quad_q of
the design point, the cap_cmim arrays of each corner and a bench-only fully
differential two-stage macro of the form of section 2, with an ideal
common-mode loop. Rc is a bench-only resistor. Each point is run at tt
(27 C, 3.3 V, cap typ), ss (85 C, 3.0 V, cap wcs) and ff (-40 C, 3.6 V, cap
bcs). The bench reads f0 at the predicted VTUNE of the design point and tunes
f0 to 1 MHz by the search of architecture section 8. Every point records its
macro elements, Rc, the reading at the ideal VTUNE and the tuned figures.

Each sweep moves one figure from the nominal macro over nine points, on a log
scale except eps. The table below gives the sweeps.

======================  ===================  ======  =============
Figure                  Range                Points  Lead
======================  ===================  ======  =============
wt = gm1/Cc             20 MHz to 500 MHz    9       with, without
Av2                     3 to 20              9       with, without
A0                      100 to 1e5           9       with, without
eps                     -20 % to +20 %       9       with
======================  ===================  ======  =============

With the nominal macro with and without the lead, that is 65 points per
corner and 195 in all. The full study at commit 83f4214 tuned 192 of them.
``make gbw-short`` runs the nominal macro with and without the lead and
eps = +20 % at each corner for CI.

4 Figures
=========

Each figure shows the f0 shift at the ideal VTUNE on the left and the Q ratio
on the right against one swept figure. Markers are the bench, lines the model
on the same recorded macro and Rc. Filled circles and solid lines are with
the lead, open squares and dashed lines without it. The nominal macro is
drawn in every sweep at its own value.

.. figure:: figures/gbw_wt.png

   f0 shift and Q ratio against gm1/(Cc*w0). Drawn by ``python3.11 -m
   lanbiquad.gbw_figures -o doc/figures`` at commit 2a59a2c, from build/gbw/study.json
   written by ``python3.11 -m lanbiquad.gbw_study`` with the
   code of commit 83f4214.

.. figure:: figures/gbw_av2.png

   f0 shift and Q ratio against Av2 into the BP load. Drawn by ``python3.11
   -m lanbiquad.gbw_figures -o doc/figures`` at commit 2a59a2c, from build/gbw/study.json
   written by ``python3.11 -m lanbiquad.gbw_study`` with the
   code of commit 83f4214.

.. figure:: figures/gbw_a0.png

   f0 shift and Q ratio against A0. Drawn by ``python3.11 -m
   lanbiquad.gbw_figures -o doc/figures`` at commit 2a59a2c, from build/gbw/study.json
   written by ``python3.11 -m lanbiquad.gbw_study`` with the
   code of commit 83f4214.

.. figure:: figures/gbw_eps.png

   f0 shift and Q ratio against the tracking error eps of Rc, with the lead.
   Drawn by ``python3.11 -m lanbiquad.gbw_figures -o doc/figures`` at commit
   2a59a2c, from build/gbw/study.json written by ``python3.11 -m
   lanbiquad.gbw_study`` with the code of commit 83f4214.

The f0 shift is set mostly by wt and hardly changes with the lead. At tt,
Av2 moves it between -4.8 % and -6.0 % and A0 between -5.4 % and -7.1 %.
Without the lead, Q rises steeply as wt falls and as Av2 or A0 rise. The lead of
1/(wt*C) takes the Q ratio of the nominal macro from about 1.65 to about 1.14.

5 Nominal macro
===============

The table below gives the nominal macro at each corner, bench against model,
from ``python3.11 -m lanbiquad.gbw_figures -o doc/figures --summary`` at
commit 2a59a2c, on build/gbw/study.json written by ``python3.11 -m
lanbiquad.gbw_study`` with the code of commit 83f4214. The f0 shift is read at
the ideal VTUNE, Q and the BP peak gain after tuning.

======  =====  =========  ======  ======  =========  =========  ========  ========
Corner  Lead   Rc         Q       Q       Gain       Gain       f0 shift  f0 shift
                          bench   model   bench      model      bench     model
======  =====  =========  ======  ======  =========  =========  ========  ========
tt      with   42.89 Ohm  11.424  11.398  +1.126 dB  +1.106 dB  -5.467 %  -5.462 %
tt      none   1 mOhm     16.508  16.454  +4.325 dB  +4.296 dB  -5.444 %  -5.439 %
ss      with   38.99 Ohm  11.409  11.382  +1.129 dB  +1.109 dB  -4.271 %  -4.255 %
ss      none   1 mOhm     16.572  16.518  +4.373 dB  +4.344 dB  -4.248 %  -4.232 %
ff      with   47.64 Ohm  11.444  11.418  +1.119 dB  +1.099 dB  -7.531 %  -7.565 %
ff      none   1 mOhm     16.385  16.330  +4.237 dB  +4.208 dB  -7.508 %  -7.542 %
======  =====  =========  ======  ======  =========  =========  ========  ========

6 Agreement
===========

The errors below are taken over every point of build/gbw/study.json that is
tuned in both the bench and the model and whose bench Q ratio lies below 1.5,
142 points. The Q error is the model Q over the bench Q less one, the gain
error is the same for the linear BP peak gain, and the f0 error is that of f0
at the ideal VTUNE. The VC1 of the model's ideal loop lies within 0.2 uV of
the predicted VTUNE at which the bench reads f0. The figures come from the
run of section 5. Point wt_hz_1 is the second wt point, 29.9 MHz.

======  =============  ===============  =============
Figure  Largest error  Point            Bench Q ratio
======  =============  ===============  =============
Q       -0.535 %       ff wt_hz_1_lead  1.385
Gain    -0.538 %       ff wt_hz_1_lead  1.385
f0      -0.037 %       ff wt_hz_1_lead  1.385
======  =============  ===============  =============

Every error lies inside the 3 % of issue 11, so no miss is listed. The model
reads Q low at every one of the 192 points. The f0 error lies between
-0.029 % and -0.037 % at every ff point and within 0.023 % at tt and ss. Over all 192 points tuned in both, including the 50 with a bench Q
ratio of 1.5 or more, the largest Q error is -3.068 % and the largest gain
error -3.070 %, both at ss wt_hz_1_plain (wt = 29.9 MHz without the lead,
bench Q ratio 8.60). The points of a bench Q ratio of 1.5 or more are the
plain points of Av2 from 3 to 9.8, of A0 from 1334 to 1e5, of wt from 29.9
to 66.9 MHz and the nominal macro, and the points of wt = 20 MHz with the
lead.

7 Points not tuned
==================

The point of wt = 20 MHz without the lead (wt_hz_0_plain) could not be tuned
at any corner. Both the bench and the model find the BP phase rising by about
90 degrees through the peak at the end of the search, so the poles of the
loop lie in the right half plane. The bench ends its search at VTUNE
2.631 V (tt), 2.949 V (ss) and 2.411 V (ff), the model at 2.631 V, 2.948 V
and 2.411 V. Every other point was tuned in both.

8 Lead resistor
===============

The table below gives the Rc for which Q after tuning equals the ideal Q of
10.000 with the nominal macro, found by ``loopmodel.lead_resistor`` in the
run of section 5, against 1/(wt*C) of the corner.

======  ==========  ==========  ======
Corner  Rc          1/(wt*C)    Ratio
======  ==========  ==========  ======
tt      62.399 Ohm  42.888 Ohm  1.4549
ss      56.332 Ohm  38.989 Ohm  1.4448
ff      70.110 Ohm  47.653 Ohm  1.4713
======  ==========  ==========  ======

With the nominal macro, the lead of 1/(wt*C) leaves Q 14.1 % to 14.4 % high.
The Rc that gives the ideal Q is 1.445 to 1.471 times 1/(wt*C), highest at
ff and lowest at ss.
