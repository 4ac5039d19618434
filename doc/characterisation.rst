=====================================
Device and quad characterisation
=====================================

1 Design
========

The filter's quads are Czarnul quads of one sg13_hv_nmos unit with W = 1.5 um,
L = 2.83 um and one finger. The f0 quad has ten units in parallel per device
and the Q quad two parallel strings of two series units, so the unit ratio
G_f0/G_q is 10. The quads are biased at VCM = 0.75 V and VC2 = 2.08 V, and VC1
(VTUNE) tunes their conductance G to w0*C for f0 = 1 MHz. The integrating
capacitors C1 and C2 are 53 MIM units of 25.77 um by 25.77 um on each side,
53.01 pF at cap typ, and carry +10 % at ss (cap wcs) and -10 % at ff
(cap bcs). These sizes form the design point that ``make point``
(``python3.11 -m lanbiquad size design/biquad.toml``) writes to
build/design/biquad.json at commit 392f2be. The corners of the design are
listed below.

=======  ===========  =====  ========  ==========
Corner   Temperature  VDD    C         w0*C
=======  ===========  =====  ========  ==========
tt       27 C         3.3 V  53.01 pF  333.10 uS
ss       85 C         3.0 V  58.32 pF  366.41 uS
ff       -40 C        3.6 V  47.71 pF  299.79 uS
=======  ===========  =====  ========  ==========

This datasheet gives the gm/ID tables of the two hv devices, the triode
parameters of the quad unit taken from them, and the simulated behaviour of
both quad cells on the schematic and on the extracted netlists. The figures
are drawn by ``python3.11 -m lanbiquad.figures -o doc/figures`` from the built
tables, design point and quad bench results, at commit 392f2be.

2 gm/ID tables
==============

2.1 Grid
--------

One table file is built for each of sg13_hv_nmos and sg13_hv_pmos. Each holds
ID, gm, gds, gmb, VT, cgg, cgs and cgd from the PSP operating point at every
node of the grid below. The capacitances include the gate-source and
gate-drain overlaps. Voltages are source-referred magnitudes, so the pmos axes
are VSG, VSD and VBS, and ID is positive for both devices.

===========  ==========================================================================
Axis         Nodes
===========  ==========================================================================
Corner       tt, ss, ff (mos_tt, mos_ss, mos_ff of cornerMOShv.lib)
Temperature  -40 C, 27 C, 85 C
W            1.5 um (quad unit), 10 um (op-amp devices), one finger
L, nmos      0.45, 0.6, 0.8, 1.2, 2, 3, 4, 8 um
L, pmos      0.40, 0.6, 0.8, 1.2, 2, 3, 4, 8 um
VSB          0, 0.4, 0.75, 1.25, 2.0 V
VDS          0, 0.01, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65, 0.9, 1.2, 1.6, 2.0, 2.6, 3.3 V
VGS          0 to 3.3 V in steps of 50 mV (67 nodes)
===========  ==========================================================================

This gives 675 360 points per device. Values are stored as float32 rounded to
10 mantissa bits, a relative error below 4.9e-4, in LZMA members, so the
files are 5.06 MB (nmos) and 4.76 MB (pmos).

2.2 Build
---------

``make tables`` runs ``python3.11 -m lanbiquad.gmid -o build/gmid``. Every
device, corner, temperature and width is one ngspice run, 36 in all, which
steps L, VSB and VDS and sweeps VGS at each step. The runs are spread over
one worker per CPU that the process may use. The build was timed with
``taskset -c 0,1 /usr/bin/time -v python3.11 -m lanbiquad.gmid -o DIR`` into a
scratch folder of a clean clone, which runs two workers, at commit bbbcaa0.

=====================  ==========
Measure                Value
=====================  ==========
Elapsed time           41.1 s
User time              69.0 s
System time            8.6 s
CPU share              188 %
Peak resident memory   425 MB
=====================  ==========

The two files written were byte for byte equal to those that ``make tables``
wrote in the same clone.

2.3 Lookup
----------

``lanbiquad.gmid.Tables.lookup`` interpolates L, VSB, VDS and VGS inside the
grid and never beyond it. Corner, temperature and width must be nodes. The
interpolation is piecewise cubic Hermite over log L, sqrt(0.7 V + VSB), VDS
and VGS. ID is interpolated as log(ID*L/VDS), gds as log(gds*L), and gm and
gmb as gm/ID and gmb/ID, over the VDS nodes above 0. Below the first of them,
10 mV, these four are blended linearly in VDS towards their values at the
VDS = 0 node. The capacitances are interpolated as C/L and VT as it stands.
gm/ID and ID/W are derived from the stored quantities.

ID is exponential in VGS - VT below threshold, and VT of an nmos moves by
about 0.13 V between the VSB nodes 0 and 0.4 V. A linear interpolation of ID
itself put a weak-inversion point between two such nodes near the mean of the
node currents, up to 94 % above the simulated current (section 2.6).

2.4 Comparison with a direct operating point
--------------------------------------------

One point of each table that lies off the grid in L, VGS, VDS and VSB is
compared with an ngspice operating point of the same device at tt 27 C. Both
devices have W = 10 um and L = 1.6 um. The nmos sits at VGS = 1.125 V,
VDS = 1.4 V and VSB = 0.2 V, the pmos at VSG = 1.325 V, VSD = 1.4 V and
VBS = 0.2 V. The decks lift the source off ground, whereas the table sweeps
hold the source at 0 V and move the bulk. ``test_table_point_against_direct_operating_point`` in
tests/test_gmid.py holds every quantity within 1 %. The same test runs two
more nmos points, one in triode between VDS nodes (L = 2.5 um, VGS = 1.525 V,
VDS = 30 mV, VSB = 0.3 V), held within 1 %, and one in weak inversion
between VSB nodes (L = 1.4 um, VGS = 0.475 V, VDS = 1.3 V, VSB = 0.2 V),
where ID, gm and gds are held within 3 %. The values below come from the
test's decks run through ``lanbiquad.spice.run_deck`` and the lookup at
commit bbbcaa0.

============  ========  ===========  ===========  =======
Device        Quantity  Table        Direct       Error
============  ========  ===========  ===========  =======
sg13_hv_nmos  ID        67.119 uA    67.002 uA    +0.17 %
sg13_hv_nmos  gm        296.49 uS    296.36 uS    +0.04 %
sg13_hv_nmos  gds       1.8670 uS    1.8685 uS    -0.08 %
sg13_hv_nmos  cgg       54.835 fF    54.818 fF    +0.03 %
sg13_hv_nmos  cgs       46.078 fF    46.058 fF    +0.04 %
sg13_hv_nmos  cgd       3.7428 fF    3.7364 fF    +0.17 %
sg13_hv_pmos  ID        30.340 uA    30.210 uA    +0.43 %
sg13_hv_pmos  gm        100.96 uS    101.15 uS    -0.19 %
sg13_hv_pmos  gds       0.16262 uS   0.16178 uS   +0.52 %
sg13_hv_pmos  cgg       55.283 fF    55.263 fF    +0.04 %
sg13_hv_pmos  cgs       45.520 fF    45.484 fF    +0.08 %
sg13_hv_pmos  cgd       1.7611 fF    1.7574 fF    +0.21 %
============  ========  ===========  ===========  =======

At the triode point every quantity is within 0.04 %. At the weak-inversion
point ID, gm and gds are 1.7 %, 2.0 % and 1.8 % low, and cgs is 5.6 % high,
so the test leaves the capacitances of that point out.

2.5 gm/ID in saturation
-----------------------

The two figures below give gm/ID against ID/W of each device at tt 27 C with
W = 10 um, VDS = 1.2 V and the bulk at the source, for four lengths, in the
source-referred magnitudes of the tables. Only table nodes are drawn. A curve
starts at ID/W = 1 nA/um and ends where VGS - VT reaches VDS - 0.2 V, so every
point is in saturation. Weak inversion gives gm/ID up to about 28 1/V for the
nmos and 26 1/V for the pmos.

.. figure:: figures/gmid_nmos.png

   gm/ID of sg13_hv_nmos in saturation, tt 27 C. Drawn by
   ``python3.11 -m lanbiquad.figures -o doc/figures`` at commit 039c3f8.

.. figure:: figures/gmid_pmos.png

   gm/ID of sg13_hv_pmos in saturation, tt 27 C. Drawn by
   ``python3.11 -m lanbiquad.figures -o doc/figures`` at commit 039c3f8.

2.6 Limits of the lookup
------------------------

The table below compares the lookup with direct operating points of
sg13_hv_nmos at tt 27 C and W = 10 um, most of them between VSB nodes. The
points were run by a scratch script that changed the gate, drain and source
voltages and L of the deck of section 2.4, at commit bbbcaa0. The script is
not part of the tests. VT is about 0.65 V at L = 1.6 um and VSB = 0.2 V. The
last column gives the ID error of the first form of the lookup, which
interpolated ID itself. It was run by the same script before that form was
replaced, and that form was never committed.

======  =====  ========  ========  ========  ========  ========  ===========
L       VSB    VGS       VDS       ID        gm        gds       ID, earlier
======  =====  ========  ========  ========  ========  ========  ===========
1.2 um  0 V    0.425 V   1.2 V     +0.09 %   -0.00 %   +0.03 %   +2.98 %
1.2 um  0.2 V  0.45 V    1.2 V     -0.84 %   -0.95 %   -0.82 %   +94.11 %
1.2 um  0.2 V  0.55 V    1.2 V     -2.96 %   -4.26 %   -3.33 %   +69.73 %
1.6 um  0.2 V  0.625 V   1.4 V     -7.23 %   -4.53 %   -9.50 %   +22.50 %
1.6 um  0.2 V  0.825 V   1.4 V     +1.54 %   +0.22 %   +1.62 %   -0.74 %
1.6 um  0.2 V  1.125 V   0.375 V   +0.16 %   -0.26 %   -0.53 %   -0.44 %
1.6 um  0.2 V  1.125 V   0.55 V    +0.08 %   -0.16 %   +2.24 %   -0.27 %
1.6 um  0.2 V  1.125 V   0.775 V   -0.01 %   -0.21 %   +0.26 %   -0.24 %
1.6 um  0.2 V  1.625 V   0.775 V   +0.02 %   -0.14 %   -0.03 %   -0.19 %
1.6 um  0.2 V  1.625 V   1.05 V    -0.02 %   -0.14 %   +0.73 %   -0.10 %
4.0 um  0.6 V  0.7 V     1.0 V     -1.34 %   -1.16 %   -2.18 %   +7.80 %
0.6 um  1.0 V  1.0 V     0.5 V     +0.32 %   +0.69 %   +0.95 %   -0.85 %
2.5 um  0.3 V  0.9 V     5 mV      -1.44 %   -0.62 %   +0.04 %   +0.83 %
2.5 um  0.3 V  1.5 V     30 mV     -0.03 %   +0.00 %   -0.03 %   -0.11 %
======  =====  ========  ========  ========  ========  ========  ===========

The largest remaining errors lie near threshold between VSB nodes, where
log ID bends between the exponential and the square law and the curves of
neighbouring VSB nodes are shifted by their VT. There ID is up to 7 % low and
gds up to 10 % low. In strong inversion ID and gm stay within 0.3 % and gds
within 2.3 %. The quad model of sections 3 and 4.7 reads the tables in
strong inversion at nodes of W, VSB and VDS (1.5 um, 0.75 V and 0 V) and at
the design's L = 2.83 um, between the L nodes 2 um and 3 um, so these limits
do not reach it. Its G lies within 0.06 % of the schematic bench (section 4.7).
A sizer that places an op-amp device near threshold at a VSB between nodes
must allow for them.

3 Triode parameters of the quad unit
====================================

``lanbiquad.quadmodel.triode_parameters`` takes K' and VT of the quad unit from
gds of the nmos table at VDS = 0 and two gate drives, VGS = 1.25 V and 1.85 V,
which are the gate voltages 2.0 V and 2.6 V with the source at VCM. The slope
of the conductance is K' * W/L, and its zero is VT. The table below gives the
unit of the design point, W = 1.5 um and L = 2.83 um, at the three design
corners with the source at VSB = 0.75 V, the bias of every quad unit, read
from build/gmid by that function at commit 392f2be. L lies between table
nodes and is interpolated over log L (section 2.3). The last two columns give
VT with the source at the bulk and the unit conductance at VGS = 1.25 V.

=======  ===========  ============  ===============  =============  =============
Corner   Temperature  K'            VT, VSB 0.75 V   VT, VSB 0 V    g, VGS 1.25 V
=======  ===========  ============  ===============  =============  =============
tt       27 C         139.8 uA/V2   0.860 V          0.638 V        28.91 uS
ss       85 C          98.1 uA/V2   0.837 V          0.595 V        21.50 uS
ff       -40 C        222.0 uA/V2   0.901 V          0.705 V        41.07 uS
=======  ===========  ============  ===============  =============  =============

K' falls by 1.8 % to 4.6 % from VSB = 0 to 0.75 V (143.4, 100.0 and
232.8 uA/V2 at VSB = 0), so it is always given with its VSB.

The tables are checked against a fixed reference unit of W = 1.5 um and
L = 4 um, the deck tests/cases/unit_triode.sp. It holds the unit with the
source at VCM = 0.75 V, the bulk at VSS and VDS = 10 mV, and it gives the
chord ID/VDS at gate voltages of 2.0 V and 2.6 V. The deck was run through
``lanbiquad.spice.run`` at tt and, in copies with the library section and
temperature changed to mos_ss at 85 C and mos_ff at -40 C, at ss and ff, at
commit 392f2be. The table below compares it with ``unit_conductance`` and
``triode_parameters`` at L = 4 um and VDS = 10 mV, which take the same chord
and the same fit from the tables.

=======  ===========  =========  =========  ============  ============  ========  ========
Corner   Temperature  g, deck    g, tables  K', deck      K', tables    VT, deck  VT,
                                                                                  tables
=======  ===========  =========  =========  ============  ============  ========  ========
tt       27 C         19.682 uS  19.686 uS  138.41 uA/V2  138.30 uA/V2  0.8708 V  0.8704 V
ss       85 C         14.757 uS  14.761 uS   97.02 uA/V2   96.96 uA/V2  0.8444 V  0.8440 V
ff       -40 C        27.577 uS  27.567 uS  219.69 uA/V2  219.79 uA/V2  0.9153 V  0.9155 V
=======  ===========  =========  =========  ============  ============  ========  ========

g and K' of the tables agree with the deck to 0.08 % and VT to 0.4 mV. At
VDS = 0, where the fit of this section is made, K' of the reference unit lies
within 0.11 % of the deck's, and VT is 5.5 mV to 6.7 mV lower, because the
chord at VDS = 10 mV lies below gds at VDS = 0.
``test_triode_parameters_against_hand_note`` in tests/test_quadmodel.py
repeats the fit at L = 4 um and VDS = 10 mV and holds K' and VT within 2 % of
the unit data it lists for this deck. The design unit has 1.0 % to 1.2 % more
K' than the reference unit and a VT 1.1 mV to 8.8 mV lower, both at VDS = 0.

The figure below gives K' at VSB = 0.75 V over the three temperatures and VT
against VSB for every corner and temperature.

.. figure:: figures/triode.png

   K' and VT(VSB) of the sg13_hv_nmos quad unit of the design point,
   W = 1.5 um, L = 2.83 um, from ``lanbiquad.quadmodel.triode_parameters``.
   Drawn by ``python3.11 -m lanbiquad.figures -o doc/figures`` at commit
   392f2be.

4 Quad bench
============

4.1 Bench
---------

The deck benches/quad_char.sp holds two czarnul_quad_f0 and one
czarnul_quad_q, all at the design's VCM = 0.75 V and VC2 = 2.08 V, with their
outputs held at VCM by voltage sources. For every VC1 of a run list, a 1 kHz
AC analysis with 1 V differential at the inputs gives G from the differential
output current and the terminal conductance ga + gb from the current of one
input source. F is (ga + gb)/G. For the harmonics, the two f0 quads are driven
with a 1 MHz tone of 1 Vpp and 2 Vpp differential, and a transient of 18
periods at 50 steps per period with Gear integration is run. The last 16
periods are sampled coherently, and one FFT of the differential output
current gives HD2 and HD3 in dBc. A harmonic counts as resolved when it stands
10 dB above every bin that is not a harmonic, and ngspice's own fourier table
is kept beside it as a cross-check.

``make quadchar`` (``python3.11 -m lanbiquad.quadchar``) reads the bias, the
unit counts and the capacitors from the design point, sets the deck to each
corner, tt 27 C, ss 85 C and ff -40 C, and runs it on the schematic netlists
in cells/ and on the netlists that ``signoff extract`` writes into
build/extracted. Each corner gets a VTUNE sweep from VC2 - 0.5 V to the
corner's VDD in 25 mV steps, points at VC1 - VC2 = 0.5 V and 1.0 V for the
ratio, and one harmonic run at each VC2 - VCM from 1.1 V to 1.6 V in 0.1 V
steps and at the design's 1.33 V. Before every harmonic run a secant search
tunes VC1 so that G_f0 is w0*C to within 1e-6, with VC1 between VC2 + 10 mV
and VDD. At ss the list stops at 1.4 V, where the tuned VC1 lies only 110 mV
below VDD = 3.0 V on the schematic and 108 mV on the extracted netlist. The
results are written to build/quad/characterisation.json. All bench figures of
this section come from that file as written by ``make quadchar`` at commit
392f2be.

4.2 Tuned point
---------------

The table below gives the f0 quad tuned to w0*C at the design bias,
VC2 - VCM = 1.33 V, from ``make quadchar`` at commit 392f2be. Headroom is
VDD - VC1 at the corner's supply, and F*G is the conductance that each quad
input presents.

=======  =========  =======  =========  ========  =====  =========
Corner   Netlist    VC1      VC1 - VC2  Headroom  F      F*G
=======  =========  =======  =========  ========  =====  =========
tt       schematic  2.527 V  0.447 V    0.773 V   3.092  1030.0 uS
tt       extracted  2.528 V  0.448 V    0.772 V   3.090  1029.2 uS
ss       schematic  2.806 V  0.726 V    0.194 V   2.404  880.9 uS
ss       extracted  2.808 V  0.728 V    0.192 V   2.403  880.5 uS
ff       schematic  2.333 V  0.253 V    1.267 V   4.345  1302.5 uS
ff       extracted  2.334 V  0.254 V    1.266 V   4.340  1301.0 uS
=======  =========  =======  =========  ========  =====  =========

The schematic VC1 lies within 0.28 mV of the VC1 that the sizer predicts from
the tables. The extracted quads need 1.0 mV to 2.1 mV more VC1 than the
schematic ones, for the wiring resistance in series with each branch. The
sizer places the ss point 1 % of the room inside the 80 % of VDD - VC2 that
architecture section 4.3 allows (window_margin of design/biquad.toml), to
leave room for the table model and the wiring. With L on its 5 nm grid, the
point uses 78.85 % of that room (window_used of the corner table of the design
point). On the bench, VC1 - VC2 at ss is 78.88 % of VDD - VC2 on the schematic
and 79.11 % on the extracted netlist, which leaves VC1 10.3 mV and 8.2 mV
below the highest value that the rule allows.
``test_ss_point_inside_the_window`` in tests/test_quadchar.py holds both
netlists inside the 80 %.

The figure below gives G of both quads and F of the f0 quad against
VTUNE - VC2. The thin lines are the table model of section 4.7 at the same
points. Each corner's w0*C is drawn dotted, and the tuned point is marked.

.. figure:: figures/quad_tuning.png

   G of czarnul_quad_f0 and czarnul_quad_q and F of czarnul_quad_f0 against
   VTUNE - VC2 at tt 27 C, ss 85 C and ff -40 C, schematic (thick lines),
   extracted (markers, every fourth point) and table model (thin lines).
   Drawn by ``python3.11 -m lanbiquad.figures -o doc/figures`` at commit
   392f2be.

4.3 Sign change of G (DR-1)
---------------------------

G of both quads changes sign at VTUNE = VC2 and is negative below it, at every
corner on both netlists. On the schematic the crossing lies at VC2 to within
1e-15 V. On the extracted netlists it lies 0.6 uV to 1.1 uV above VC2 for the
f0 quad and 1.8 uV to 3.1 uV above it for the Q quad.
``test_g_changes_sign_at_vc2`` holds the crossing within 3 mV of VC2. At
VTUNE - VC2 = -0.5 V the f0 quad gives -316.7 uS (tt), -230.8 uS (ss) and
-460.7 uS (ff). The magnitude of G thus rises again below VC2, and at ff it
passes w0*C below VTUNE - VC2 = -0.28 V, inside the sweep. A search that
wanders below VC2 can therefore find a false root, which is the fault of
design review DR-1. The bench's own search keeps VC1 at least 10 mV above VC2
and stops with an error when its window does not bracket the target. DR-1
stays partly open until the tune bench of the filter and its search exist.

4.4 Excess factor (DR-2)
------------------------

F = (ga + gb)/G of the f0 quad at the tuned point is 3.092 at tt, 2.404 at ss
and 4.345 at ff on the schematic. Each op-amp that drives a quad input
therefore sees F*G, from 880.9 uS at ss to 1302.5 uS at ff, and not G, which
is the fault of design review DR-2. ``test_excess_matches_sizer`` holds F
within 2 % of the F that the sizer predicts, and the bench agrees with it to
0.02 %. F falls as VTUNE rises above VC2. It is 9.6 to 10.7 at
VTUNE - VC2 = 0.1 V and 5.2 to 5.8 at 0.2 V over the three corners (figure of
section 4.2). DR-2 stays partly open until the op-amp load current is tested
against a quad operating point and the op bench measures idd.

4.5 Ratio G_f0/G_q (DR-5)
-------------------------

The unit ratio of the two quads is 10. The table below gives both
conductances and their ratio at VC1 - VC2 = 0.5 V and 1.0 V, from
``make quadchar`` at commit 392f2be.

=======  =========  =========  ===========  ===========  =======  ========
Corner   Netlist    VC1 - VC2  G_f0         G_q          Ratio    Error
=======  =========  =========  ===========  ===========  =======  ========
tt       schematic  0.5 V      371.075 uS   37.1075 uS   10.0000  0.000 %
tt       schematic  1.0 V      690.300 uS   69.0300 uS   10.0000  0.000 %
ss       schematic  0.5 V      259.829 uS   25.9829 uS   10.0000  0.000 %
ss       schematic  1.0 V      483.069 uS   48.3069 uS   10.0000  0.000 %
ff       schematic  0.5 V      592.727 uS   59.2727 uS   10.0000  0.000 %
ff       schematic  1.0 V      1118.641 uS  111.8641 uS  10.0000  0.000 %
tt       extracted  0.5 V      369.894 uS   37.0443 uS   9.9852   -0.148 %
tt       extracted  1.0 V      687.451 uS   68.8777 uS   9.9807   -0.193 %
ss       extracted  0.5 V      259.229 uS   25.9508 uS   9.9892   -0.108 %
ss       extracted  1.0 V      481.633 uS   48.2302 uS   9.9861   -0.139 %
ff       extracted  0.5 V      589.914 uS   59.1221 uS   9.9779   -0.221 %
ff       extracted  1.0 V      1111.593 uS  111.4872 uS  9.9706   -0.294 %
=======  =========  =========  ===========  ===========  =======  ========

``test_ratio_is_unit_ratio`` holds the ratio within 1 % of 10 on both
netlists. The extracted error is largest at ff and 1.0 V, where G and F*G of
the f0 quad are largest. DR-5 is closed.

4.6 Third harmonic (DR-11)
--------------------------

The table below gives HD3 of the f0 quad on the schematic, tuned to w0*C at
each VC2 - VCM, for 1 Vpp and 2 Vpp differential at 1 MHz. The ss points
marked n/a were not run (section 4.1).

=========  ===========  ===========  ===========  ===========  ===========  ===========
VC2 - VCM  tt, 1 Vpp    tt, 2 Vpp    ss, 1 Vpp    ss, 2 Vpp    ff, 1 Vpp    ff, 2 Vpp
=========  ===========  ===========  ===========  ===========  ===========  ===========
1.1 V      -42.7 dBc    -27.0 dBc    -45.6 dBc    -30.0 dBc    -40.5 dBc    -25.8 dBc
1.2 V      -46.3 dBc    -29.1 dBc    -49.4 dBc    -32.4 dBc    -43.6 dBc    -26.9 dBc
1.3 V      -48.8 dBc    -31.9 dBc    -52.1 dBc    -35.6 dBc    -45.5 dBc    -28.9 dBc
1.33 V     -49.4 dBc    -32.8 dBc    -52.8 dBc    -36.7 dBc    -45.9 dBc    -29.6 dBc
1.4 V      -50.6 dBc    -35.1 dBc    -54.2 dBc    -39.3 dBc    -46.8 dBc    -31.4 dBc
1.5 V      -52.1 dBc    -38.5 dBc    n/a          n/a          -47.9 dBc    -34.0 dBc
1.6 V      -53.4 dBc    -41.7 dBc    n/a          n/a          -49.0 dBc    -36.4 dBc
=========  ===========  ===========  ===========  ===========  ===========  ===========

The extracted quads give the same HD3 to within 0.1 dB at every point, and
the fourier table of ngspice agrees with the FFT to within 0.11 dB. HD2 of the
schematic quads lies at the numerical floor and is not resolved, and that of
the extracted quads is at most -104.2 dBc. ff is the worst corner at every
VC2 - VCM that all three corners share, at both swings, on both netlists.

HD3 falls as VC2 rises, while F rises, since both branches then conduct more
for the same G. The table below gives F of the tuned f0 quad on the schematic
at each VC2 - VCM.

=========  =====  =====  =====
VC2 - VCM  tt     ss     ff
=========  =====  =====  =====
1.1 V      2.10   1.76   2.69
1.2 V      2.52   2.03   3.38
1.3 V      2.96   2.32   4.12
1.33 V     3.09   2.40   4.34
1.4 V      3.41   2.61   4.89
1.5 V      3.86   n/a    5.68
1.6 V      4.31   n/a    6.48
=========  =====  =====  =====

At the design's VC2 - VCM = 1.33 V and 1 Vpp the HD3 of a single f0 quad is
-49.4 dBc at tt and -45.9 dBc at ff, above -50 dBc, and -52.8 dBc at ss. The
extracted quads give the same to within 0.05 dB.
``test_hd3_at_design_bias_meets_plan`` keeps the single quad against -50 dBc
as the strict xfail ``lanbiquad:misses:quad_hd3_1vpp``, and this listed miss
now reads the design's VC2 - VCM from the design point.

The filter's thd row, at most -50 dBc, is judged at the BP output, where the
filter attenuates the quads' third harmonic. The prediction bench runs the
filter with ideal op-amps and the schematic quads. ``make predict``
(``python3.11 -m lanbiquad.predict``) at commit 392f2be wrote its results to
build/design/prediction.json, which gives a BP HD3 at 1 Vpp of -63.7 dBc at
tt, -66.5 dBc at ss and -60.7 dBc at ff, 13.7 dB to 14.8 dB below the single
f0 quad. The thd row is judged on these figures until the thd bench exists.
DR-11 stays partly open until the thd bench of the filter gives its margin.

.. figure:: figures/quad_hd3.png

   HD3 of czarnul_quad_f0 tuned to w0*C against VC2 - VCM at 1 Vpp (solid)
   and 2 Vpp (dashed), tt 27 C, ss 85 C and ff -40 C, schematic (lines) and
   extracted (markers). The design's VC2 - VCM = 1.33 V is drawn dotted.
   Drawn by ``python3.11 -m lanbiquad.figures -o doc/figures`` at commit
   392f2be.

4.7 Table model against the bench
---------------------------------

``lanbiquad.quadmodel.cell_quad`` gives G and F of a quad cell from the unit
conductance gds of the nmos table at VDS = 0, with the source at VCM. The
table below compares it with the bench at the bench's tuned VC1 of the f0
quad. The model figures were computed by that function at commit 392f2be,
as ``test_model_against_bench`` in tests/test_quadchar.py also does. The
limits are 3 % for G and 5 % for F.

=======  =========  ========  ==========  ==========  =======  =====  =====  =======
Corner   Netlist    VC1       G bench     G model     Error    F      F      Error
                                                               bench  model
=======  =========  ========  ==========  ==========  =======  =====  =====  =======
tt       schematic  2.5267 V  333.10 uS   333.12 uS   +0.01 %  3.092  3.092  +0.01 %
ss       schematic  2.8057 V  366.41 uS   366.53 uS   +0.03 %  2.404  2.404  -0.02 %
ff       schematic  2.3326 V  299.79 uS   299.61 uS   -0.06 %  4.345  4.346  +0.04 %
tt       extracted  2.5281 V  333.10 uS   334.15 uS   +0.32 %  3.090  3.086  -0.13 %
ss       extracted  2.8078 V  366.41 uS   367.49 uS   +0.30 %  2.403  2.400  -0.13 %
ff       extracted  2.3336 V  299.79 uS   300.78 uS   +0.33 %  4.340  4.333  -0.15 %
=======  =========  ========  ==========  ==========  =======  =====  =====  =======

The model has no wiring, so against the extracted netlists it is high by the
small G that the wiring resistance takes, 0.30 % to 0.33 %. On the schematic
it lies within 0.06 % in G and 0.04 % in F. All errors lie well inside the
limits, and the thin model lines of the figure of section 4.2 cover the bench
across the sweep.
