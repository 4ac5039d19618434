=====================================
Op-amp and bias cell
=====================================

1 Design
========

Each integrator of the filter uses one fully differential op-amp opamp_fd,
and one bias cell opamp_bias biases both op-amps and sets VC2 of the quads.
Both cells are sized by the sizer from the op-amp requirement of the design
point (datasheet Gain-bandwidth study, section 9) and are written by the
Hdl21 generator OpampCell of lanbiquad/cells/hdl21.py as
cells/opamp_fd.spice and cells/opamp_bias.spice, with the plain writer of
lanbiquad/netlist.py as the fallback. The topology is held in
lanbiquad/cells/opamp.py. The cells contain only kit devices (sg13_hv_pmos,
sg13_hv_nmos, cap_cmim and rppd) and are drawn as schematics only. Their
layouts do not exist yet.

1.1 opamp_fd
------------

opamp_fd is a folded cascode with a PMOS input pair P1 and P2, whose tail P0
is biased from VBP. The drains of the input pair fold into the NMOS sinks N3
and N4, whose gates are driven by the common-mode feedback, and the NMOS
cascodes N5 and N6 (gate VBNC) carry the folded current up. Each folded
branch is fed from above by a PMOS source (P7, P8, gate VBP) and a PMOS
cascode (P9, P10, gate VBPC).

The two cascodes of a side meet at the gate nodes of the push-pull output,
XP1 at the PMOS cascode and XN1 at the NMOS cascode on side 1. A floating
class-AB pair lies between them, PAB1 (gate VABP) from XP1 to XN1 and NAB1
(gate VABN) from XN1 to XP1. It carries the folded current and holds the
gate voltages of the output devices PO1 (source VDD) and NO1 (source VSS),
which sets their rest current. Side 1 drives OUTP, which rises with INP.

Each output is compensated by two Miller capacitors of Cc/2 in cap_cmim. They
join the gate nodes XP1 and XN1 to a node ZP, which an NMOS nulling device Z1
connects to OUTP. The gate of Z1 is at VDD, so it sits in triode at the
output common mode.

The common-mode feedback compares each output with VCM in a PMOS pair, C1
against C2 for OUTP (tail CT1) and C3 against C4 for OUTN (tail CT2), with
both tails biased from VBP. The drains on the output side join in the NMOS
diode D1 at node CMFB, which mirrors to the sinks, and the drains on the
VCM side join in the NMOS diode D2.

1.2 opamp_bias
--------------

opamp_bias is built around a PMOS constant-gm cell. The diode PA and the
device PB, K = 4 times as wide, carry equal currents set by the NMOS mirror NA
and NB of L 8 um, and Rb lies between VDD and the source of PB. Rb is a
string of rppd units, and Rc in the filter is made of the same units. The
cell current is copied by the NMOS mirrors NM1 to NM3 (gate VNB) and the PMOS
mirrors PM1 to PM3 (gate VBP).

The start-up branch is fed from IBIAS, 10 uA into the pin. The NMOS diode NI
takes IBIAS and NS1 copies a tenth of it into node S. While the cell carries
no current, S stays low and PS2 (gate S) drives current into VNB. Once the
cell runs, PS1 (gate VPB) sources half the cell current into S, which pulls S
up to VDD and turns PS2 off.

The bias voltages of opamp_fd are the following:

- VBP from the PMOS diode PD, at the current density of the PMOS sources.
- VBPC from the PMOS diode PC, one VSG of the PMOS cascode plus 0.3 V below
  VDD.
- VBNC from the NMOS diode NC, one VGS of the NMOS cascode plus 0.4 V above
  VSS.
- VABN from the stack of NMOS diodes NAB over NOB, replicas of NAB1 and NO1.
- VABP from the stack of PMOS diodes PAB under POB, replicas of PAB1 and PO1.

The VC2 replica is fed by PM3. Its current flows from VC2 through a string of
rppd units and a diode-connected quad unit NV into the VCM pin, so
VC2 = VCM + VGS of a quad unit + the drop across the rppd units. VC2 drives
gates only.

2 Ports
=======

The ports of both cells are listed below in the order of their subcircuits,
which is also the order in the [[cell]] entries of signoff/biquad.toml.

==========  ======  =========  ======================================================
Cell        Port    Direction  Function
==========  ======  =========  ======================================================
opamp_fd    VDD     supply     positive supply
opamp_fd    VSS     supply     ground and substrate
opamp_fd    INP     input      non-inverting input, OUTP rises with it
opamp_fd    INN     input      inverting input
opamp_fd    OUTP    output     positive output
opamp_fd    OUTN    output     negative output
opamp_fd    VCM     input      output common-mode reference, gates of C2 and C4 only
opamp_fd    VBP     input      gate of the tail, the PMOS sources and the CMFB tails
opamp_fd    VBPC    input      gate of the PMOS cascodes
opamp_fd    VBNC    input      gate of the NMOS cascodes
opamp_fd    VABP    input      gate of the PMOS class-AB devices
opamp_fd    VABN    input      gate of the NMOS class-AB devices
opamp_bias  VDD     supply     positive supply
opamp_bias  VSS     supply     ground and substrate
opamp_bias  IBIAS   input      start-up current, 10 uA into the pin
opamp_bias  VCM     input      common-mode reference, takes the VC2 replica current
opamp_bias  VBP     output     to VBP of both op-amps
opamp_bias  VBPC    output     to VBPC of both op-amps
opamp_bias  VBNC    output     to VBNC of both op-amps
opamp_bias  VABP    output     to VABP of both op-amps
opamp_bias  VABN    output     to VABN of both op-amps
opamp_bias  VC2     output     VC2 of the quads, gates only
==========  ======  =========  ======================================================

3 Sizing
========

3.1 Method
----------

The sizer lanbiquad.opampsizing runs as part of ``make point``, that is
``python3.11 -m lanbiquad size design/biquad.toml -o build/design/biquad.json``,
and writes both cells under key opamp_cells of the design point. Rc of the
filter is set afterwards by ``make lead`` (section 3.2). The knobs of the
cells are the [opamp_fd] table of design/biquad.toml, which gives L and gm/ID
of each device role at tt and the current ratios of the cell.

The currents follow from gm1 and gm2 of the requirement's macro at tt
(565.6 uS and 6.317 mS). An input device carries gm1 over the gm/ID of the
input pair, and a folded branch carries fold_ratio = 1 times as much, so a
sink carries the sum of both. Each output device carries gm2 over twice the
gm/ID of the output devices, since the NMOS and the PMOS device of a side
together give gm2. The constant-gm cell carries a quarter of the current of
an input device (bias_ratio = 4), and a CMFB diode a quarter of that of a
sink (cmfb_ratio = 4).

Each device is sized from the gm/ID tables at tt and 27 C at the bias point
(VDS and VSB) of its role. The VGS that gives the role's gm/ID is found first,
and W is the current over the table's current density at that VGS. Widths
are split into fingers of at most 10 um. The tail takes the VGS of the PMOS
sources. The nulling device is an NMOS in triode with its gate at VDD, whose
conductance at the output common mode is gm2, which gives Rz = 158.3 Ohm.
The Cc of the requirement, one MIM unit of 1.0003 pF, is split into two
cap_cmim squares of 18.21 um, 0.5003 pF each, on each side of the op-amp.

The devices that set the current ratios of the common-mode loop are sized at
their own drain voltage and at the gate voltage that they share with the
other devices of their mirror. These are the following:

- the CMFB tails CT1 and CT2, at the VSG of the PMOS sources and VSD = 1.3 V,
- the CMFB diodes D1 and D2, at the VGS of the sinks and VDS = VGS,
- the VBP diode PD, at the VSG of the PMOS sources and VSD = VSG.

In the tables at tt the common-mode loop then balances with the outputs at
VCM. The CMFB pair C1 to C4 is sized at gm/ID 4, an overdrive of about
0.5 V, which widens its linear range for the 2 Vpp tone (section 5.5). The
other copies in the CMFB and the bias cell are scaled from the device that
they copy.

The diode PA of the cell has the current density of the input devices, and
Rb first comes from the VSG difference of PA and PB in the tables. The cell
current follows that small VSG difference, so the tables give it only to
about 20 %. The first operating point of the cell at tt gave 11.13 uA
against the 9.43 uA wanted. The sizer therefore calibrates Rb and the VC2
feed by operating points of the bias cell alone at tt. Rb is scaled by the
ratio of the simulated to the wanted current, and the width of PM3 by the
error of VC2, until the current lies within 0.2 % and VC2 within 2 mV of
2.08 V, in at most eight operating points each time.

The macro's Rc is then set from the simulated gm of PA. gm1 is taken as
bias_ratio times that gm, 580.9 uS, and Rc = factor*Cc/(gm1*C) with the lead
factor Rc*C*wt = 1.485 of the requirement (datasheet Gain-bandwidth study,
section 9.2). That gives 46.48 Ohm. Rc/Rb is rounded to rppd unit counts,
with 4 to 16 units in series in Rb and up to 4 in series by up to 64 in
parallel in Rc, nearest to the wanted ratio and with the fewest units on a
tie. The unit length is chosen so that Rb keeps its calibrated value, and the
cell is settled once more on the new unit. The VC2 replica takes the quad
unit of the design point at about 5 uA, with the rest of VC2 - VCM across
rppd units of the same unit. The macro's Rc, 43 parallel strings of 2 units
or 46.51 Ohm, stays in the design point under opamp_cells.lead and is the
start of the lead calibration.

The supply estimate of the sizer is the sum of the branches from VDD. Each
op-amp draws its tail, two folded branches, two output branches at rest and
two CMFB tails, and the bias cell draws seven branches at the cell current,
the VC2 replica current and a tenth of IBIAS.

3.2 Lead on the filter
----------------------

The macro's Rc leaves the transistor filter 0.63 dB to 1.10 dB high
(section 5.2), so Rc is set on the filter itself. ``make lead`` runs
``python3.11 -m lanbiquad.leadcal build/design/biquad.json -o build/design/lead.json``
after ``make extract``. The calibration runs the Tow-Thomas loop of signoff's
lead bench, with both opamp_fd and opamp_bias as schematics, the quads as
signoff extracted them (build/extracted/), C of MIM units and Rc of rppd
units, at tt, ss and ff with 1 pF on each output. The three corners run in
parallel. At each corner VTUNE is tuned to 1 MHz by the search of the
prediction bench (datasheet Sizer, section 4), and the BP peak gain is read
at the tuned point. The fine AC sweep of each reading spans the -3 dB band in
steps of 9e-5 of its start frequency, inside the 1e-4 that the reading
accepts. The search of the first count starts at the sizer's VTUNE of the
corner, and that of each later count at the VTUNE found for the previous
count.

The series count of Rc stays 2, and its parallel count is moved by a secant
on the centre of the three gains, the mean of the highest and the lowest.
The secant starts from the macro's count and from that count over 1.25,
and it stops after four rounds or once it returns a count already run. The
count whose centre lies nearest 0 dB is kept. When a corner of that count
lies beyond the requirement's gain_error_db (0.1 dB), the calibration ends
with an error and writes nothing. Otherwise it writes Rc into
build/design/lead.json and into the integrating_capacitor of
benches/opamp_lead.sp and benches/opamp_swing.sp, and lanbiquad.loopprobe
reads Rc from build/design/lead.json.

The counts that the calibration ran are listed below from
build/design/lead.json, written by ``make lead`` with the code of commit
1580b06.

================  =========  ==========  ==========  ==========
Parallel strings  Rc         BP gain tt  BP gain ss  BP gain ff
================  =========  ==========  ==========  ==========
43                46.51 Ohm  +0.822 dB   +1.102 dB   +0.629 dB
34                58.83 Ohm  +0.085 dB   +0.192 dB   +0.036 dB
33                60.61 Ohm  -0.016 dB   +0.068 dB   -0.047 dB
================  =========  ==========  ==========  ==========

Rc is 33 strings of 2 units, 60.61 Ohm, which is 30 % above the macro's
46.51 Ohm, and Rb/Rc is 99. The tuned points of that count are given below.

======  ========  ========  ======  =========
Corner  VTUNE     V(VC2)    Q       BP gain
======  ========  ========  ======  =========
tt      2.5369 V  2.0812 V  9.997   -0.016 dB
ss      2.9206 V  2.1612 V  10.092  +0.068 dB
ff      2.2576 V  1.9971 V  10.016  -0.047 dB
======  ========  ========  ======  =========

Signoff's lead bench reproduces these figures to the last digit printed
(section 4.2). The requirement under key opamp, with its lead factor of
1.485, stays that of the macro. The calibration took 516 s on this machine
with the three corners in parallel.

3.3 Sizes
---------

The table below gives the size and the rest current of every device role
from key opamp_cells of build/design/biquad.json. The design point was
written by
``python3.11 -m lanbiquad size design/biquad.toml -o build/design/biquad.json``
with the code of commit 1580b06. The ID column is the sizer's current per
device at tt, and the Source column names the gm/ID at which the device was
sized, the gate voltage and drain voltage at which it was sized, or the
device from which it is scaled.

========  ==================  ============  ==========  =======  =======  =========  ===========================
Role      Instances           Device        W           L        Fingers  ID         Source
========  ==================  ============  ==========  =======  =======  =========  ===========================
tail      P0                  sg13_hv_pmos  209.009 um  2.00 um  21       75.42 uA   VGS of the PMOS sources
input     P1, P2              sg13_hv_pmos  181.446 um  0.60 um  19       37.71 uA   gm/ID 15
sink      N3, N4              sg13_hv_nmos  35.710 um   1.20 um  4        75.42 uA   gm/ID 8
ncascode  N5, N6              sg13_hv_nmos  31.474 um   0.80 um  4        37.71 uA   gm/ID 12
source    P7, P8              sg13_hv_pmos  105.393 um  2.00 um  11       37.71 uA   gm/ID 8
pcascode  P9, P10             sg13_hv_pmos  103.756 um  0.80 um  11       37.71 uA   gm/ID 12
pclass    PAB1, PAB2          sg13_hv_pmos  27.459 um   0.45 um  3        18.85 uA   gm/ID 12
nclass    NAB1, NAB2          sg13_hv_nmos  6.269 um    0.45 um  1        18.85 uA   gm/ID 12
poutput   PO1, PO2            sg13_hv_pmos  670.767 um  0.45 um  68       210.57 uA  gm/ID 15
noutput   NO1, NO2            sg13_hv_nmos  145.959 um  0.45 um  15       210.57 uA  gm/ID 15
nulling   Z1, Z2              sg13_hv_nmos  11.182 um   0.45 um  2        0          triode, 158.3 Ohm
ctail     CT1, CT2            sg13_hv_pmos  52.169 um   2.00 um  6        18.85 uA   VSG of source, VSD 1.3 V
csense    C1 to C4            sg13_hv_pmos  2.237 um    0.80 um  1        9.43 uA    gm/ID 4
cdiode    D1, D2              sg13_hv_nmos  8.554 um    1.20 um  1        18.85 uA   VGS of sink, VDS = VGS
cell_a    PA                  sg13_hv_pmos  45.361 um   0.60 um  5        9.43 uA    input, scaled
cell_b    PB                  sg13_hv_pmos  181.444 um  0.60 um  19       9.43 uA    cell_a, K = 4
mirror    NA, NB, NM1 to NM3  sg13_hv_nmos  61.509 um   8.00 um  7        9.43 uA    gm/ID 10
ibias     NI                  sg13_hv_nmos  65.246 um   8.00 um  7        10.00 uA   gm/ID 10
start_n   NS1                 sg13_hv_nmos  6.525 um    8.00 um  1        1.00 uA    ibias, scaled
start_p   PS1                 sg13_hv_pmos  22.680 um   0.60 um  3        4.71 uA    cell_a, scaled
start     PS2                 sg13_hv_pmos  1.000 um    8.00 um  1        0          fixed, off once started
vbp       PD                  sg13_hv_pmos  26.158 um   2.00 um  3        9.43 uA    VSG of source, VSD = VSG
vbpc      PC                  sg13_hv_pmos  1.654 um    0.80 um  1        9.43 uA    VSG of pcascode + 0.3 V
pmirror   PM1, PM2            sg13_hv_pmos  26.158 um   2.00 um  3        9.43 uA    as vbp
vbnc      NC                  sg13_hv_nmos  0.341 um    0.80 um  1        9.43 uA    VGS of ncascode + 0.4 V
vabn_top  NAB                 sg13_hv_nmos  3.135 um    0.45 um  1        9.43 uA    nclass, scaled
vabn_low  NOB                 sg13_hv_nmos  6.535 um    0.45 um  1        9.43 uA    noutput, scaled
vabp_low  PAB                 sg13_hv_pmos  13.729 um   0.45 um  2        9.43 uA    pclass, scaled
vabp_top  POB                 sg13_hv_pmos  30.030 um   0.45 um  4        9.43 uA    poutput, scaled
vc2_feed  PM3                 sg13_hv_pmos  13.202 um   2.00 um  2        4.76 uA    vbp, scaled, calibrated
vc2_unit  NV                  sg13_hv_nmos  1.500 um    2.62 um  1        4.76 uA    quad unit
========  ==================  ============  ==========  =======  =======  =========  ===========================

The passive parts and the figures of the calibrations are listed below from
the same design point and from build/design/lead.json.

===================================  ==========================================================
Item                                 Value
===================================  ==========================================================
Miller capacitors                    2 cap_cmim per side, 18.21 um x 18.21 um, 0.5003 pF
                                     each, Cc = 1.0006 pF per side
rppd unit                            W 1 um, L 3.62 um, 1000.04 Ohm at res typ
Rb                                   6 units in series, 6000.2 Ohm
VC2 replica resistor                 25 units in series, 25.0 kOhm
Rc                                   33 parallel strings of 2 units, 60.61 Ohm, set on
                                     the filter (section 3.2), Rb/Rc = 99
Rc of the macro                      43 parallel strings of 2 units, 46.51 Ohm (wanted
                                     46.48 Ohm), Rb/Rc = 129
Cell current                         9.420 uA simulated against 9.427 uA wanted
gm of PA and gm*Rb                   145.22 uS, 0.871
gm1 taken for the macro's Rc         580.9 uS (4 x gm of PA)
VC2 at tt                            2.0812 V
Calibration of the cell              9 operating points, 4 before and 5 after the lead's
                                     unit counts
Calibration of the lead              counts 43, 34 and 33, each tuned at tt, ss and ff
Supply estimate                      1.291 mA for two op-amps and the bias cell at tt
===================================  ==========================================================

4 Bench results
===============

4.1 Benches
-----------

The op-amp benches are run by signoff as the [[bench]] entries of
signoff/biquad.toml, on the schematics of the op-amp cells at tt (3.3 V,
27 C, res and cap typ),
ss (3.0 V, 85 C, res and cap wcs) and ff (3.6 V, -40 C, res and cap bcs).
The op-amps take IBIAS = 10 uA and VCM = 0.75 V, and each output pin
carries 1 pF. The open-loop, swing, supply and power-up benches load the
outputs with the quads' F*G at the tuned point of ff, the largest of the
corners, 1.54 mS per side at BP and 1.54 mS/1.1 at LP. The loop probe takes
the quads' conductance of the corner, and the lead bench contains the
transistor quads. The lead bench takes the extracted quads in a full signoff
run and the schematic quads with ``--schematic``. The lead bench and the
swing bench take C of the design point and Rc of the lead calibration, which
``make lead`` writes into them. The loop probe reads C from the design point
and Rc from build/design/lead.json. The benches are listed below.

========================  ============================================================
Bench                     Circuit and figures
========================  ============================================================
benches/opamp_ol.sp       Two op-amps with the bias cell, one into the BP and one into
                          the LP load, driven open loop. DC gain at 10 Hz, unity-gain
                          frequency and the second pole, where the phase reaches
                          -135 deg.
lanbiquad.loopprobe       One integrator loop from benches/opamp_loop.sp.in, with
                          C of 55 MIM units and Rc from each output to the opposite
                          input and the quads' conductance at both ends as
                          resistors to VCM. Tian probes are spliced in at the drains
                          of the output devices and driven in antiphase and in phase,
                          which gives the differential and common-mode margins of
                          that split (section 5.4).
benches/opamp_lead.sp     The Tow-Thomas loop with two op-amps, the bias cell, the
                          transistor quads, C and Rc. VTUNE is tuned to 1 MHz by the
                          search of the prediction check (datasheet Sizer,
                          section 4), and Q, f0, the BP peak gain, VC2 and gm*Rb
                          of PA are read at the tuned point.
benches/opamp_swing.sp    One integrator with rppd input resistors, driven by a 1 MHz
                          tone to 1 Vpp and 2 Vpp differential output. Gain against
                          the small-signal gain and the output common-mode error over
                          the sampled periods.
benches/opamp_op.sp       Two op-amps with the bias cell and the loads, inputs at VCM.
                          Supply current and output common-mode error.
benches/opamp_powerup.sp  The block of opamp_op.sp with VDD ramped from 0 V in 10 us
                          from a discharged state. Time after the ramp until supply
                          current (within 5 %) and both output common modes (within
                          20 mV) hold their operating point.
========================  ============================================================

4.2 Results
-----------

The figures below come from ``signoff run signoff/biquad.toml`` with the
code of commit 1580b06, read from build/signoff/biquad/report.json and its
per-corner values in build/signoff/biquad/spec/. The run ends with the
verdict OPEN. Its lead bench takes the extracted quads and Rc of 60.61 Ohm,
and its loop probe and swing bench the same Rc. Figures without a limit are
read from the run logs of the benches. The supply row is measured at 3.3 V
at all three corners, and the supply current at the corner's VDD is given
below it.

===================================  ==========  ==========  ==========  ================  ======
Figure                               tt          ss          ff          Row               State
===================================  ==========  ==========  ==========  ================  ======
A0 into the BP load                  7870        5242        13215       at least 4856     met
A0 into the LP load                  8609        5738        14455
Unity-gain frequency, BP load        63.4 MHz    48.6 MHz    83.6 MHz
Open-loop phase margin               81.9 deg    84.2 deg    78.5 deg
Second pole                          190.7 MHz   180.8 MHz   203.5 MHz   at least 60 MHz   met
Differential margin, drain split     99.7 deg    99.0 deg    100.6 deg   at least 60 deg   met
Differential crossing, drain split   172.7 MHz   161.3 MHz   177.5 MHz
Common-mode margin, drain split      129.3 deg   135.6 deg   120.3 deg   at least 60 deg   met
Common-mode crossing, drain split    34.4 MHz    36.1 MHz    31.3 MHz
Lead bench f0                        1.000 MHz   1.000 MHz   1.000 MHz   0.99 to 1.01 MHz  met
Lead bench Q                         9.997       10.092      10.016      9.6 to 10.4       met
Lead bench BP peak gain              -0.016 dB   +0.068 dB   -0.047 dB   -0.1 to +0.1 dB   met
Lead bench VTUNE                     2.537 V     2.921 V     2.258 V
Lead bench VC2                       2.081 V     2.161 V     1.997 V
Lead bench gm*Rb of PA               0.871       0.838       0.912
Swing gain error, 1 Vpp              +0.032 %    +0.038 %    +0.027 %    within 10 %       met
Swing gain error, 2 Vpp              +0.085 %    +0.095 %    +0.079 %    within 10 %       met
Swing common-mode error, 1 Vpp       4.36 mV     1.27 mV     12.69 mV
Swing common-mode error, 2 Vpp       6.19 mV     1.21 mV     20.26 mV
Swing common-mode error, larger      6.19 mV     1.27 mV     20.26 mV    at most 20 mV     missed
Supply current at 3.3 V              1.376 mA    1.436 mA    1.252 mA    at most 1.6 mA    met
Supply current at the corner VDD     1.376 mA    1.359 mA    1.349 mA
Output common-mode error             3.82 mV     1.40 mV     11.30 mV    at most 20 mV     met
Start-up time after the ramp         0 us        0 us        0 us        at most 20 us     met
===================================  ==========  ==========  ==========  ================  ======

The rows marked drain split are read with each output split at the drains
of its output devices, which also opens the local Miller loop (section 5.4).
Every op-amp row is met except opamp_swing_vocm, which misses its 20 mV at
ff by 0.26 mV. At ff the output common mode lies 11.3 mV below VCM at the
operating point, and the 2 Vpp tone moves it about 9 mV further (section 5.5).
The miss is listed in signoff/pending as ``lanbiquad:opamp:swing_vocm``.

The op-amp rows are listed under ``biquad:spec:opamp_*`` in signoff/pending
until the layouts exist. Signoff reports each row as failed for want of a
layout and gives its verdict on the schematic as a separate item, met or
missed.

The swing common-mode error of each tone is the mean of the output common
mode less VCM over the sampled periods, from the integrals in the run log.
The row takes the larger of the two tones.

A start-up time of 0 us means that supply current and output common mode are
inside their bands by the end of the 10 us ramp. The powered-up supply
current equals that of the op bench at the same VDD within 0.1 nA.

``make powerup-cold`` runs the power-up bench at slow cold (ss, -40 C,
3.0 V, res and cap wcs), that is ``signoff sim signoff/biquad.toml
opamp_powerup --schematic --corner ss --at temp=-40``. With the cells of
commit 1580b06 it started in 0 us and ended at 0.847 mA. Scratch runs on copies of those earlier
cells, not committed commands, tied the gate of PS2 to VDD. The bias cell
then stayed at zero current at tt, ss and ff, the block ended at 12.9 mA
(tt), 7.76 mA (ss) and 20.4 mA (ff), and the deck printed no start-up time.
At tt the same held with IBIAS = 0. The start-up branch is therefore needed,
and the bench detects its absence.

5 Prediction against the benches
================================

5.1 Figures
-----------

The table below sets the requirement's macro and the sizer against the benches
at tt, ss and ff. The macro is that of the requirement at each corner
(datasheet Gain-bandwidth study, section 9.5), and Cc is 1.0006 pF. The BP
gains with the macro's Rc come from the lead calibration of section 3.2, and
the other bench rows from the signoff run of section 4.2.

===================================  ============  ============  ============
Figure                               tt            ss            ff
===================================  ============  ============  ============
A0, macro                            20000         21315         17542
A0, at least (requirement)           3432          2654          4855
A0, bench                            7870          5242          13215
Second pole, macro                   150.0 MHz     138.4 MHz     163.7 MHz
Second pole, bench                   190.7 MHz     180.8 MHz     203.5 MHz
wt = gm1/Cc, macro                   90.0 MHz      74.4 MHz      111.1 MHz
gm1, sizer                           580.9 uS
gm1/Cc, sizer                        92.4 MHz
gm*Rb of PA, lead bench              0.871         0.838         0.912
Phase margin, loop model             77.1 deg      77.8 deg      77.3 deg
Phase margin, probe, drain split     99.7 deg      99.0 deg      100.6 deg
Supply, requirement estimate         1.26 mA       1.16 mA       1.40 mA
Supply, sizer                        1.291 mA
Supply, bench at 3.3 V               1.376 mA      1.436 mA      1.252 mA
Q, loop model with the macro         10.012        9.915         10.145
Q, lead bench, Rc on the filter      9.997         10.092        10.016
BP gain, loop model                  -0.016 dB     -0.091 dB     +0.087 dB
BP gain, calibration, macro's Rc     +0.822 dB     +1.102 dB     +0.629 dB
BP gain, lead bench, Rc on filter    -0.016 dB     +0.068 dB     -0.047 dB
===================================  ============  ============  ============

5.2 Lead
--------

The requirement's macro predicted BP peak gains within 0.1 dB at tt, ss and
ff with the lead factor 1.485, which gives Rc = 46.5 Ohm with the simulated
gm1 of the bias cell. With that Rc the transistor filter gives +0.63 dB to
+1.10 dB on the extracted quads, so the transistor op-amp lags more than the
macro. Its first-stage node carries the gates of the output devices, about
0.95 pF against the 0.2 pF of the macro's c1. In a scratch operating point
of the earlier cells, whose output devices are those of section 3.3, the
gate capacitance of PO1 and NO1 alone is 0.85 pF at tt. A scratch run of the
loop model with c1 = 0.95 pF gave +0.34 dB at tt, less than half the excess
of the transistor filter, so the first-stage node accounts for part of the
excess only. Neither run is a committed command.

Rc is therefore set on the filter with the transistor op-amps and the
extracted quads (section 3.2). The 60.61 Ohm found there lies 30 % above the
macro's Rc, and the lead bench gives Q of 9.997 to 10.092 and BP gains of
-0.047 dB to +0.068 dB with it. This is the excess lag of DR-16 measured on
the transistor op-amp. With gm1 taken as four times the gm of PA on the lead
bench, Rb/Rc = 99 and C/Cc = 55.01 pF/1.0006 pF, the lead factor
Rc*C*gm1/Cc is 1.94 at tt, 1.86 at ss and 2.03 at ff, against the macro's
1.485.

5.3 Tracking of the lead
------------------------

Rc/Rb and C/Cc are ratios of like units, so Rc*C*gm1/Cc spreads over the
corners as gm1*Rb does. The lead bench prints gm*Rb of the cell's diode PA,
which moves by -3.9 % at ss and +4.7 % at ff against tt. The requirement
tolerates an error of Rc from -12.3 % to +8.7 % at ss and from -9.6 % to
+22.2 % at ff (datasheet Gain-bandwidth study, section 9.5), and both
figures lie inside it. Against the 4 % of knob bias_tracking, the figure at
ff lies beyond. With one Rc for the three corners, the tuned BP gains lie
within 0.115 dB of each other and Q within 0.95 %. The crossings are not
run.

5.4 Supply, wt and phase margin
-------------------------------

The sizer's supply estimate of 1.291 mA at tt lies 6.1 % below the bench's
1.376 mA. The difference lies mainly in the rest current of the output
devices. In a scratch operating point of the earlier cells, an output device
carried 231.7 uA at rest against the sizer's 210.6 uA, about 85 uA over the
four output branches of the two op-amps. The requirement's first-order
estimate moves the currents as 1/Rb, so it is highest at ff. The bench at
3.3 V is highest at ss (1.436 mA) and lowest at ff (1.252 mA).

The macro's wt of 90.0 MHz at tt compares with gm1/Cc of 92.4 MHz for the
gm1 that the sizer takes from the cell.

The requirement's phase margin of 77.1 deg to 77.8 deg comes from the loop
model with the integrator broken at gm1, crossing at 49.5 MHz to 67.8 MHz.
The probe breaks the loop at the output devices, which also breaks the local
Miller loop through Cc and the nulling device, and crosses at 161 MHz to
178 MHz with 99.0 deg to 100.6 deg. The two are different quantities and are
not held against each other. The rows opamp_pm and opamp_pm_cm hold the
probe's margins, measured with Rc of 60.61 Ohm. The margin of the integrator
loop with the Miller loop closed, and that of the common-mode feedback loop,
are not measured by these benches (design review DR-20 and DR-21).

5.5 Output common mode during the swing
---------------------------------------

Each CMFB pair compares one output with VCM, and in the 2 Vpp tone each
output moves by 0.5 V peak. Where the pair is not linear over that range,
its mean current, and with it the common mode that the loop holds, moves
with the swing. A static error adds to it where the mirrors of the
common-mode loop do not copy their ratios at the drain voltages they sit at.
Before the change of section 3.1 the CMFB diodes were scaled from the sinks
at VDS = 0.4 V, and the CMFB tails and PD from the PMOS sources at
VSD = 0.3 V, although none of them sits at that drain voltage. The CMFB pair
then had to take up the difference by an offset at its input.

With the mirrors sized at their own drain voltages, scratch runs of
``signoff sim`` on the swing bench, not committed commands, gave swing
common-mode errors of 22 mV to 111 mV over tt, ss and ff with the pair at
gm/ID 12, and 2 mV to 30 mV at gm/ID 5. A scratch run with CMFB tails of
twice the current did not lower the error at ff. At gm/ID 4 the signoff run
of section 4.2 gives 1.3 mV to 20.3 mV.

The common-mode errors of that run are listed below with their sign, the
output common mode less VCM. The operating point is that of the loop probe,
which agrees with the op bench within 0.01 mV.

======  ===============  ==========  ==========
Corner  Operating point  1 Vpp tone  2 Vpp tone
======  ===============  ==========  ==========
tt      -3.82 mV         -4.36 mV    -6.19 mV
ss      +1.40 mV         +1.27 mV    +1.21 mV
ff      -11.31 mV        -12.69 mV   -20.26 mV
======  ===============  ==========  ==========

At tt and ss the tones move the common mode by less than 2.4 mV. At ff the
static error is 11.3 mV, against 3.8 mV at tt, whose tables balance the
mirrors. The 2 Vpp tone adds about 9 mV there, which takes the row 0.26 mV
past its 20 mV. The CMFB tails are sized at VSD = 1.3 V, while the operating
point of the swing bench at tt puts them at 1.04 V.

6 Open items
============

The items below stay open after the benches of section 4.

- Row opamp_swing_vocm is missed at ff with 20.26 mV against 20 mV, in the
  2 Vpp tone. It is met at tt (6.19 mV) and ss (1.27 mV). The static
  common-mode error of 11.3 mV at ff is the larger part of the miss
  (section 5.5).
- The VC2 replica spreads over the corners. The lead bench reads 2.081 V at
  tt, 2.161 V at ss and 1.997 V at ff against the sizer's fixed 2.08 V. At
  ss the bench tunes to VTUNE = 2.921 V, so VTUNE - VC2 = 0.759 V uses 91 % of
  the room between VC2 and 3.0 V, above the 80 % of the window rule
  (datasheet Sizer, section 2.2). The sizer's window and THD estimates and
  its predicted VTUNE take VC2 = 2.08 V at every corner (datasheet Sizer,
  section 4).
- The crossings of the design point other than slow cold are not run on the
  op-amp benches.
- No layout of opamp_fd or opamp_bias exists, so their drc, lvs and pex items
  and their rows are pending, and the lead rows hold the op-amps as
  schematics.
