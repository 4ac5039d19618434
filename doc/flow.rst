=====================================
Flow
=====================================

1 Stages
========

The flow turns design/biquad.toml into the cell netlists and layouts and then
judges them. Every stage is a Makefile target, and ``make`` runs the set-up
and the next nine. The stages that exist so far are listed in the table
below.

=========  ======================  ================================  =========================================
Stage      Target                  Reads                             Writes
=========  ======================  ================================  =========================================
Set-up     ``make setup``          requirements.txt, Makefile        Python packages, .venv-hdl21, build/setup.stamp
Tables     ``make tables``         kit models (cornerMOShv.lib)      build/gmid/sg13_hv_nmos.npz, build/gmid/sg13_hv_pmos.npz,
                                                                     build/gmid/quad_hd3.json
Point      ``make point``          design/biquad.toml, tables        build/design/biquad.json (the sizer, with the op-amp
                                                                     requirement and the op-amp cells)
Netlists   ``make netlists``       design point, .venv-hdl21         cells/czarnul_quad_f0.spice, cells/czarnul_quad_q.spice,
                                                                     cells/opamp_fd.spice, cells/opamp_bias.spice,
                                                                     bias line of benches/quad_ratio.sp
Layout     ``make layout``         design point, kit PCells          build/gds/czarnul_quad_f0.gds, build/gds/czarnul_quad_q.gds
Extract    ``make extract``        built GDS, netlists               build/extracted/czarnul_quad_f0.spice, build/extracted/czarnul_quad_q.spice
Quads      ``make quadchar``       netlists, extracted netlists,     build/quad/characterisation.json
                                   benches/quad_char.sp
Predict    ``make predict``        design point, netlists,           build/design/prediction.json
                                   benches/filter_ideal.sp
GBW        ``make gbw-short``      design point, netlists, tables,   build/gbw/short.json (``make gbw-study``: build/gbw/study.json,
                                   benches/gbw_study.sp              outside CI)
Lead       ``make lead``           design point, netlists,           build/design/lead.json, integrating capacitor of
                                   extracted netlists                benches/opamp_lead.sp and benches/opamp_swing.sp
Rings      ``make check-rings``    built GDS                         verdict per cell, fails on a fault  
Tests      ``make pytest``         package, tests/cases, cells       pytest report
Sign-off   ``make signoff``        signoff/biquad.toml, benches,     build/signoff/biquad/report.json
                                   cells, GDS
=========  ======================  ================================  =========================================

The gm/ID tables and the quad bench are described in the datasheet Device and
quad characterisation, the sizer and the prediction bench in the datasheet
Sizer, and the study of the two-stage op-amp macro in the datasheet
Gain-bandwidth study, the op-amp cells and the lead in the datasheet Op-amp
and bias cell. The Extract stage runs ``signoff extract``, so the quad bench
and the lead read the same extracted netlists as signoff's own benches.
``make powerup-cold`` runs the power-up bench of the op-amp cells at the slow
cold crossing, outside CI.

``make test`` runs Tests and then Sign-off. The netlists are committed and are
written again by every build, and a test compares the committed files with the
output of the Hdl21 generator. No GDS is committed.

1.1 Netlists
------------

Both quad netlists, cells/czarnul_quad_f0.spice and cells/czarnul_quad_q.spice,
are written by the Hdl21 generator CzarnulQuad of lanbiquad/cells/hdl21.py.
Its parameters are the cell name, the unit (W, L and gate fingers), the
parallel strings per device and the series units per string. It places one
ihp-hdl21 sg13_hv_nmos per unit from the device records of
lanbiquad/cells/quad.py, the same records that the plain writer and the layout
read. Every unit is an instance of its own, and the only multiplier in the
netlists is the m = 1 that ihp-hdl21 writes on each kit device. W and L are
typed as prefixed values, since ihp-hdl21 writes a plain number as it is and
ngspice would read it in metres. The header of each netlist names the
generator and the versions of hdl21, vlsirtools and ihp-hdl21.

``make setup`` creates .venv-hdl21 with hdl21, vlsirtools and ihp-hdl21 at
7.0.0, and creates it again only when it is missing or holds other versions.
``make netlists`` runs ``python3.11 -m lanbiquad netlists``, which reads and
checks the design point and then runs the generator as
``.venv-hdl21/bin/python -m lanbiquad.cells.hdl21``, with the package of the
checkout on PYTHONPATH. A bad design point stops the stage before either
writer runs. Where the venv's python is missing, or the generator exits with
an error or gives no answer within 120 s, the plain writer of
lanbiquad/netlist.py writes both netlists instead. The command then prints one
line with the reason, and the same reason stands in the header of each
netlist.

The generator writes no file unless both netlists generate, and a W or L of
zero or below, a count below 1 or an unreadable design point ends it with an
error. tests/test_hdl21.py compares the netlists of the two writers for each
quad after setting aside instance names, the order of the subcircuit ports,
parameter quoting, unit spelling and a multiplier of exactly 1, and holds the
committed netlists equal to the generator's output. Both forms are read by
``lanbiquad.netlist.read_subcircuit``, which joins continuation lines and
applies the scale suffixes. The time of ``make netlists`` in CI is given in
section 4.

2 Quad layout
=============

Both quads are drawn by lanbiquad/layout/quad.py from one unit transistor, the
kit's nmosHV PCell at the unit size of the design point, kept in the GDS as a
plain cell. The connectivity comes from the same device list that writes the
netlist, so the layout and the schematic cannot disagree on which unit belongs
to which branch.

The units stand in two rows. Row 1 holds the strings of branches A, B, C and D
in that order, repeated. Row 2 holds the remaining strings in the order D, C,
B, A, is mirrored about the channel between the rows and is shifted by half a
unit pitch, so that the Metal1 straps of the two rows never meet. Every branch
then has the same centroid in both axes. The units of a series string sit
side by side and are joined by a Metal1 jumper. A dummy unit at each row end
has its gate, source and drain tied to the guard ring.

In the Q quad each row holds one string of each branch, so a row reads dummy,
A, A, B, B, C, C, D, D, dummy. The VC1 units (branches A and D) take the outer
slots and the VC2 units (B and C) the middle. This order is accepted, not
chosen for matching. The two units of a series string must stand side by side
for their jumper, and with one string of each branch in a row any order puts
two branches at the ends. The branch centroids still coincide in both axes, so
a linear gradient cancels, and the dummies give the end units the same
neighbours as the inner ones. A gradient that is even about the middle of the
row is not cancelled. It moves the VC1 units against the VC2 units and so the
Q quad's G = ga - gb, which makes it a term of the Q mismatch budget.

The channel between the rows carries the four signal buses, in the order INP,
OUTP, OUTN, INN from row 1 to row 2. Read from row 2 the order is the same with
P and N exchanged, so the straps of the two halves of the differential cell
have the same lengths, apart from the half-pitch shift. Each bus is 1.2 um of
Metal2 under 1.2 um of Metal3, joined by two rows of Via2 every 1.23 um, and
all four buses span the same length. Each unit reaches its bus through a
Metal1 strap 0.29 um wide and two Via1. Each row has its own VC1 and VC2 buses
in Metal2 beside its gate contacts, and Metal3 straps at the two ends of the
cell join the buses of the two rows. One ThickGateOx region covers every unit
and gate contact.

Wiring resistance in series with a quad lowers its conductance by about
R*F*G, and the f0 quad carries ten times the conductance of the Q quad, so
the signal buses set the extracted ratio G_f0/G_q. The signal pins are
therefore labelled at the middle of their buses, and the level above must
connect there, so that each half of a bus feeds half the units. A 0.4 um
Metal2 bus fed from one end, as first drawn, put the extracted ratio 1.1 % to
2.3 % below 10. The bench of the ratio is described in section 3.

A closed ring of four ptap1 bars, 0.78 um wide and meeting edge to edge, is
drawn around the whole array by one function, and a Metal1 strap over the full
ring closes it in metal. Every port is labelled on metal in the top cell, INP,
INN, OUTP and OUTN on Metal3 at the middle of their buses, VC1 and VC2 on
their Metal2 buses, and VSS on the ring.

The table below gives the cell sizes of the two quads as signoff reports them
(``signoff run signoff/biquad.toml``, commit 5a23220).

================  =====  ==========
Cell              Units  Area
================  =====  ==========
czarnul_quad_f0   44     2336.1 um2
czarnul_quad_q    20     1120.0 um2
================  =====  ==========

The unit counts include the four dummies.

3 Checks
========

3.1 Quad ratio bench
--------------------

The deck benches/quad_ratio.sp places czarnul_quad_f0 and czarnul_quad_q side
by side at the bias of the design point (VCM = 0.75 V, VC2 = 2.05 V), drives
each with 1 V differential at INP and INN while OUTP and OUTN are held at VCM,
and takes each conductance from the differential output current. It measures
at VC1 - VC2 = 0.5 V and 1.0 V and prints the error of G_f0/G_q against the
target Q of 10 in percent. The own rows quad_ratio_500mv and quad_ratio_1000mv
of signoff/biquad.toml hold this error within 0.5 %, so signoff runs the deck
at tt, ss and ff on the extracted quads. The same deck runs on the schematic
netlists in tests/test_quad_ratio.py, which also compares G_f0 and G_q at tt
with the hand value from the unit conductance. The figures are given in the
design review table, section 1.2.

3.2 Guard rings
---------------

The own guard-ring check (``python3.11 -m lanbiquad check-rings FILE ...``)
fails a cell whose NMOS devices do not lie inside a hole of a closed p+ tie
with a closed Metal1 strap on it, and an NWell without a closed n+ tie. The
strap of a ptap1 ring must also be on the net labelled VSS in the top cell, and
that of an ntap1 ring on VDD. It exits 0 when every cell passes, 1 on a fault
and 2 when a file or the kit is missing or a file cannot be read as GDS. Its
tests use hand-drawn cases from tests/cases/ring_cases.py.

3.3 Placement
-------------

tests/test_layout.py extracts the units of each built quad from
build/gds/CELL.gds with KLayout's device extraction (lanbiquad.checks.placement)
and names each by its nets. The centroids of branches A to D must coincide
within 0.01 um, and each row must end in a dummy with gate, source and drain on
VSS.

3.4 Faults
----------

The planted faults of signoff/biquad.toml are listed below.

=======================  =====================================================  ================================
Fault                    Planted as                                             Must fail
=======================  =====================================================  ================================
q_quad_half_width        two more series units per Q quad string (W/L halved)   spec row q, open until it has a bench
q_quad_half_width_ratio  the same patch                                         spec row quad_ratio_500mv
guard_ring_missing       the ptap1 ring left out of the quad layouts            guard-ring check
reversed_row             the strings of row 2 in reverse x order                centroid test on the built GDS
metal_spacing_cut        one Metal2 gap of the built czarnul_quad_q cut to      drc
                         0.15 um
=======================  =====================================================  ================================

4 Step times
============

The table below gives the time of each step of one ``.ci/run`` on a clean
clone at commit 5db2eb0, on two cores of this machine (``taskset -c 0,1 env
HOME=/tmp/ci_home bash .ci/run`` with a new, empty /tmp/ci_home), which
created .venv-hdl21 from nothing.
The build steps are read from the times at which each step wrote its last
file, pytest from its own report and signoff as the rest of the test stage.
The row netlists, extract holds ``make netlists``, ``make layout`` and ``make
extract``. No other work ran on the machine during the run. The column
32fb692 gives the run of that commit, made while other work ran on the
machine's other cores. The two commits differ in documents and comments
only, yet every step took 1.2 to 2.4 times as long in the later run, so the
speed of the machine varies by that much between runs. The later run left
789 s of the CI budget below.

==================  ==========  ==========
Step                5db2eb0     32fb692
==================  ==========  ==========
make setup          52 s        22 s
make tables         71 s        46 s
make point          104 s       72 s
netlists, extract   6 s         3 s
make quadchar       124 s       92 s
make predict        86 s        56 s
make gbw-short      49 s        29 s
make lead           1165 s      694 s
make pytest         578 s       350 s
make signoff        576 s       462 s
bash .ci/run        2811 s      1826 s
==================  ==========  ==========

The full sweep ``make gbw-study`` is not part of CI. Its command,
``python3.11 -m lanbiquad.gbw_study``, took 182 s with 8 workers on this
machine with the code of commit 4a27a6f.

``make tables`` holds the gm/ID sweeps and the quad HD3 table, and ``make
point`` the sizer, which sizes the filter three times for the tuning window,
writes the op-amp requirement and sizes the op-amp cells with a few
operating points of the bias cell. ``make lead`` is the longest step: it
tunes the filter loop with both transistor op-amps and the extracted quads at
three corners for each count of Rc that it tries, three counts in this run.
The quad bench runs a transient of 900 steps for each harmonic run, on both
netlists at three corners. Of ``make pytest`` the sizer's command-line tests
take about 3 minutes, since three of them size the filter again. Inside
``make signoff`` the op-amp lead bench and the planted faults take the
longest, because the lead bench tunes the filter at each corner and each
fault copies the project and builds it again. The budget for CI is 60
minutes.
