=====================================
Provisional quad sizes
=====================================

1 Design
========

The quads are sized by hand until the sizer exists. Both quads are built from
one unit, sg13_hv_nmos with W = 1.5 um, L = 4 um and one finger, so that the
conductance ratio between them is a ratio of unit counts and does not depend on
the width dependence of K' (design review DR-5). The values are entered in the
``[provisional]`` table of design/biquad.toml, which the design point copies.

The integrating capacitors are 40 pF each. The quad conductance that tunes
f0 = 1 MHz is then

    G = w0 * C = 2 * pi * 1 MHz * 40 pF = 251.3 uS

at tt, 276.5 uS at ss (C + 10 %) and 226.2 uS at ff (C - 10 %).

2 Unit data
===========

The unit was simulated in triode with the source at VCM = 0.75 V, VDS = 10 mV
and the bulk at VSS. The table below gives the conductance per volt of gate
drive (K' times 0.375) and the threshold extrapolated from it, from
``ngspice -b tests/cases/unit_triode.sp`` at gate voltages of 2.0 V and 2.6 V, run at
commit 69faa0d. The deck holds the tt corner. The ss and ff rows come from copies
of it with the library section and temperature changed to mos_ss at 85 C and
mos_ff at -40 C.

=======  ======  ==============  ============  ================
Corner   Temp    g at VG 2.0 V   K'            VT (VSB 0.75 V)
=======  ======  ==============  ============  ================
tt       27 C    19.68 uS        138.4 uA/V2   0.871 V
ss       85 C    14.76 uS         97.0 uA/V2   0.845 V
ff       -40 C   27.58 uS        219.7 uA/V2   0.915 V
=======  ======  ==============  ============  ================

3 Bias
======

VCM is 0.75 V. A quad terminal swings 0.25 V peak at 1 Vpp differential. VC2
must keep the VC2 devices in triode at the highest threshold, so

    VC2 >= VCM + Vpk + VT = 0.75 + 0.25 + 0.915 = 1.915 V

and 2.05 V leaves 135 mV of margin at ff and 179 mV at tt.

4 Quads
=======

The f0 quad (G2, G3) has ten units in parallel per device, W/L = 3.75. The Q
quad (G1, G4) has two parallel strings of two series units per device,
W/L = 0.375, so G_f0 / G_q = 10 and Q = 10 before any op-amp correction.

The tuned VC1 - VC2 and the excess factor F = 1 + 2 * Vov2 / (VC1 - VC2) at
each corner follow in the table below. Vov2 is VC2 - VCM - VT.

=======  =============  ==========  ==============  =====
Corner   G              VC1 - VC2   Share of room   F
=======  =============  ==========  ==============  =====
tt       251.3 uS       0.484 V     39 %            2.77
ss       276.5 uS       0.760 V     80 %            2.20
ff       226.2 uS       0.275 V     18 %            3.80
=======  =============  ==========  ==============  =====

The share of room is VC1 - VC2 over VDD - VC2 at the corner's supply. The ss
point sits at the 80 % bound, and F at ff is above the value of 3 that the plan
aims for. Both are left to the sizer, which trades VC2, W/L and C at every
corner. These sizes serve the layout and the sign-off of the quad cells only.
