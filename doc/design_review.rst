Cladomo design review
=====================

Cladomo is a library of footed domino cells with no keeper, drawn for IHP
SG13G2 on a 3.36 um row. Its plan, "Cladomo architecture", was reviewed before
design work in "Design review of the architecture", which lists findings R1 to
R12 and the fix made to the plan for each. A second review of the plan later
raised four timing cases for the domino cells. This document records, in the
present state of the project, how each finding and each case is covered.

1. Findings of the plan's review
--------------------------------

The findings of "Design review of the architecture", section 1, are listed
below with the test or run that covers each. Sections named in the fix column
are those of "Cladomo architecture". Only R1 and R2 are covered at this state.
Every other row names the later part that brings its test.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A gate contact on track 4 is too close to the pMOS band, and its poly
       pad too close to the pMOS active. A Via1 landing on track 1 is too close to a
       0.28 um rail.
     - high
     - Rails of 0.26 um and a pMOS band from 1.90 to 3.02 um (section 2).
     - Signoff run signoff/cladomo.toml, checks drc and abutment, on the
       release 1 cells, and the unit tests in tests/test_primitives.py. The
       pin-on-track case just past its limit comes with the template rule
       deck and is not built yet.
   * - R2
     - Taps under the rails are too close to the nMOS band of the row across
       a shared VSS rail. The kit's tap PCells silently enlarge a size below
       0.78 um, and ntap1 draws nBuLay.
     - high
     - Taps are drawn by tap_strip inside the device bands and strapped to the
       rails. Every generator refuses a size below the kit's minimum before it
       calls a kit PCell (section 3).
     - Signoff run signoff/cladomo.toml, checks drc and abutment, on the
       release 1 cells, and the unit tests in tests/test_primitives.py (a tap
       or finger under the kit's minimum is refused).
   * - R3
     - Deleting the foot devices in the chain_no_foot fault opens every stage,
       so no output moves and the failed run counts as no catch. The studies
       netlist that the fault edits was never extracted.
     - high
     - The fault removes each foot and renames its drain net to VSS, the bench
       drives the first input low at every CK fall, and the studies
       configuration is extracted too (sections 6.1, 7.3, 7.4).
     - The chain_no_foot fault run, with the chain studies of release 2. Not
       built yet.
   * - R4
     - A node that holds for microseconds never crosses the retention
       threshold, so the retention figure does not exist. The share bench read
       the droop at 1 ns while it was still growing.
     - high
     - One hold bench over the 50 ns evaluate phase reports the lowest node
       voltage less the output threshold (sections 5.1, 7.3, 8.2).
     - The hold bench at every corner and its driver test with two patterns
       of unequal droop in both orders, with the proof benches. Not built yet.
   * - R5
     - One clDECAP_16 behind 50 ohm and 0.5 nH raises the rail impedance below
       its resonance, so a bound on droop reduction fails at the slow corner.
       At 1 GHz the chain does not finish evaluating at the slow corner.
     - high
     - The supply bench reports both droops with no bound, clocks the chain at
       0.8 GHz, feeds each rail through 50 ohm only and binds a completion
       flag (section 7.3).
     - The supply bench at every corner, with the chain studies and
       clDECAP_W of release 2. Not built yet.
   * - R6
     - Datasheets made from the signoff report cannot exist before sign-off,
       and a datasheet under the rebuilt check would differ after every
       landing.
     - high
     - Committed datasheets hold only Liberty, LEF and specification figures.
       Measured figures go to a results file after the run, outside the
       rebuilt check (section 6.1).
     - The rebuilt check on the datasheets in CI, with the datasheet writer
       that follows the characterisation issue. Not built yet.
   * - R7
     - The planned characterisation takes about 30 minutes on 2 cores instead
       of 15, which pushes CI past 60 minutes.
     - high
     - Late-input tables of 3 by 3, setup tables of 3 by 1 seeded from the
       neighbouring point, and the side state chosen at one point (sections
       6.3, 8.3).
     - The measured characterisation time in the closing note of the
       characterisation issue, on the core count of the CI machine. Not built
       yet.
   * - R8
     - clDPOS needs at least 15 sites against a goal of 10, and clDSOP has no
       slack at 9.
     - high
     - No area goal for a cell without a kit counterpart until its first
       layout is measured (sections 4, 8.4).
     - The first layouts of clDPOS and clDSOP, release 2. Not built yet. The
       locked limits file read at this state holds no area goal for either
       cell.
   * - R9
     - The Liberty has no internal_power for signoff's arcs check to compare.
       An evaluate arc measured with all inputs true is up to twice too fast
       for clDSOP.
     - medium
     - Energy is characterised for every pin, and the evaluate arc uses the
       slowest true state (sections 5.3, 6.3).
     - Signoff arcs on clDAND2 at both corners, with the characterisation
       issue. Not built yet.
   * - R10
     - A decap with plates in both bands leaks about 20 pA a fF at the typical
       corner, so 4 fF a site and 50 pA a site cannot both hold.
     - medium
     - A leakage bound of 100 pA a site and a decap that takes most of its
       capacitance from pMOS plates (section 7.2).
     - The clDECAP_W stated bench, release 2. Not built yet.
   * - R11
     - The bench drivers search and pick worst cases without tests. A driver
       that drops a failed run reports the worst of the rest, and the fmax
       search must tell a legal fail from an ngspice error.
     - medium
     - The drivers are one of the project's own checks, with tests and
       cross-checks (section 7.5).
     - Pytest on the proof bench drivers and the droop and leakage
       cross-checks, with the proof benches. Not built yet.
   * - R12
     - At 0.8 GHz the slow-corner chain leaves a fifth of the evaluate phase
       for parasitics, not 40%. The kit diode's forward drop at 1 uA is about
       0.88 V to 0.91 V against a 0.9 V bound.
     - medium
     - The margin is stated as it is and kept by clDBUF sizing, and the
       antenna bound is 0.6 V to 1.0 V (sections 7.2, 8.1).
     - The chain bench at the slow corner and the clANTENNA bench, release 2.
       Not built yet.

2. Cases of the second review
-----------------------------

The second review raised four cases that the timing model of "Cladomo
architecture", section 5.3, does not stop. Cases 1, 3 and 4 were simulated on
the clDAND2 schematic, and each showed the failure that the review describes.
Case 2 needs clDSOP, which is not built yet. The fix of every case belongs to a
part that is not built yet, so each adds a rule to that part and stands in
signoff/pending as review:case1 to review:case4, as the table below shows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 50

   * - case
     - failing case
     - status
     - rule added, and the part that takes it
   * - 1
     - An input falls while CK is high after its node has discharged. The
       node cannot recover, so Y stays 1 for the rest of the phase. The only
       input constraint is the setup to CK rise, so STA reports almost a full
       period of slack.
     - shown, not built yet
     - A hold constraint from each input's fall to the CK fall that ends the
       evaluate phase, in the Liberty and the Verilog specify block, for the
       characterisation issue. That issue must also show that OpenSTA pairs
       the check with the CK fall of the same phase.
   * - 2
     - In clDSOP, X0 falls exactly at its setup time, then Z0 and Z1 rise with
       Z2 = 0, and charge sharing takes the node over the output threshold.
     - not built yet
     - The setup time is defined by the lowest node voltage over the full
       50 ns phase with the worst legal charge-sharing pattern after the
       input's fall, for the setup bench when clDSOP is built (release 2).
   * - 3
     - Y falls while the node is only partly precharged, so Y falling does
       not prove precharge, and no minimum CK low time is given.
     - shown, not built yet
     - The CK low time that brings every dynamic node within 5% of VDD is
       characterised and published as min_pulse_width_low and as a Verilog
       width check, for the characterisation issue. The hold bench starts
       from that shortest precharge.
   * - 4
     - A rising input that arrives just before CK falls leaves Y short of a
       full level and the node not discharged. The late-input arc has no
       constraint against CK fall, so STA accepts a path that never
       evaluates.
     - shown, not built yet
     - A setup_falling arc with rise_constraint from every domino input to
       CK, the latest rise that still gives a full Y and a discharged node,
       for the characterisation issue.

2.1 Testbench
~~~~~~~~~~~~~

Every deck places the clDAND2 subcircuit of cells/clDAND2.cdl as committed in
313f08a (nMOS 0.69 um, pMOS 1.12 um, L 0.13 um), with 10 fF on Y and ideal
ramps of 20 ps between 0% and 100%. The kit's devices are subcircuits in
ngspice, so the runner copies the schematic into each run folder with every
device called as a subcircuit. Times are taken at the 50% points of the
ramps, and node levels are given in percent of VDD. The runs were made with
the command below, which runs each deck in its own folder under
build/review/CASE/CORNER, one ngspice thread each and two decks at a time.

.. code-block:: text

   python3 benches/review/run_review.py

The corners used are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 30 15 20

   * - corner
     - models
     - VDD
     - temperature
   * - tt
     - cornerMOSlv.lib, mos_tt
     - 1.20 V
     - 25 C
   * - ss
     - cornerMOSlv.lib, mos_ss
     - 1.08 V
     - 125 C

The wall time of the decks in that run is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 10 15

   * - deck
     - corner
     - wall time
   * - case1_input_fall.sp
     - tt
     - 0.6 s
   * - case3_short_precharge.sp
     - tt
     - 7.9 s
   * - case3_short_precharge.sp
     - ss
     - 7.1 s
   * - case4_late_rise.sp
     - ss
     - 5.8 s

The whole run took 13.4 s on 2 cores.

2.2 Case 1, input falling during evaluate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

B is held at 1 and A is 1 at CK rise. A falls 150 ps after CK rise, and the
evaluate phase lasts 2 ns. The deck is case1_input_fall.sp at tt, and its
figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 10 50

   * - figure
     - value
     - meaning
   * - y_rise_ps
     - 119.5
     - CK rise to Y rise
   * - y_afall_pct
     - 80.4
     - Y when A crosses 50% on its fall
   * - y_min_pct
     - 99.9
     - lowest Y from 100 ps after A's fall to the end of the phase
   * - y_end_pct
     - 100.0
     - Y at the end of the 2 ns phase
   * - x_min_pct
     - -7.1
     - lowest X during the phase
   * - x_end_pct
     - -3.3
     - X at the end of the phase

Y stays at VDD from 250 ps after CK rise to the end of the phase, although
A B is 0 from 150 ps on. Nothing
pulls X up once the stack is off, so X stays discharged, and the fall of A
couples X below VSS. The wrong value is held until CK falls, which is why the
constraint must be taken to the CK fall and not to the next CK rise.

2.3 Case 3, short CK low phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An evaluate phase with A = B = 1 discharges X, so Y = 1. CK then falls and A
falls with it, and CK rises again after a low time that is scanned from 20 ps
to 300 ps at 29 points 10 ps apart. B stays at 1, so the next evaluate phase must
hold X high on its precharge alone. X is read where CK starts to rise, because
the rising edge then couples charge onto X through the precharge pMOS and
lifts it above VDD. Its level after the edge is given as well. Y falls when it
drops below 50% of VDD before the end of the next evaluate phase. The deck is
case3_short_precharge.sp, and its figures at four low times are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 8 18 18 12 16

   * - CK low time
     - corner
     - X before the edge
     - X after the edge
     - Y falls
     - Y 1 ns after the rise
   * - 20 ps
     - tt
     - -4.0%
     - 32.7%
     - no
     - 99.9%
   * - 40 ps
     - tt
     - 74.2%
     - 96.9%
     - yes
     - 0.0%
   * - 60 ps
     - tt
     - 95.5%
     - 106.2%
     - yes
     - 0.0%
   * - 100 ps
     - tt
     - 97.7%
     - 111.1%
     - yes
     - 0.0%
   * - 20 ps
     - ss
     - -12.2%
     - 15.6%
     - no
     - 100.0%
   * - 40 ps
     - ss
     - 45.7%
     - 71.5%
     - yes
     - 24.5%
   * - 60 ps
     - ss
     - 84.4%
     - 102.1%
     - yes
     - 0.0%
   * - 100 ps
     - ss
     - 97.3%
     - 109.4%
     - yes
     - 0.0%

The limits found by the scan are given below.

.. list-table::
   :header-rows: 1
   :widths: 50 12 12

   * - figure
     - tt
     - ss
   * - shortest CK low time from which X is within 5% of VDD before the edge
       at every longer scanned time
     - 60 ps
     - 80 ps
   * - low times at which Y falls while X is short of 95% of VDD
     - 30 to 50 ps
     - 40 to 70 ps

Y falling therefore does not prove precharge. At tt a 30 ps low phase leaves
X at 40.8% before the edge, yet Y falls to 16.0% and stays there through the
next evaluate phase. These are schematic figures with no wiring, so the
published minimum must come from the extracted netlist.

2.4 Case 4, late rising input
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

B is held at 1, CK rises at 1 ns and falls at 2 ns, and A rises a lead time
before the CK fall. The lead is scanned from 0 ps to 300 ps at 31 points 10 ps apart,
at ss. The input evaluates when Y reaches 90% of VDD and X falls below
10% of VDD between the CK rise and the CK fall. The deck is
case4_late_rise.sp at ss, and its figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 12

   * - lead
     - Y highest before CK fall
     - X lowest before CK fall
     - Y highest over the run
     - evaluates
   * - 0 ps
     - 0.8%
     - 108.4%
     - 0.8%
     - no
   * - 20 ps
     - 0.8%
     - 97.5%
     - 0.8%
     - no
   * - 40 ps
     - 0.8%
     - 74.1%
     - 0.8%
     - no
   * - 80 ps
     - 0.8%
     - 31.6%
     - 6.4%
     - no
   * - 240 ps
     - 89.7%
     - -2.0%
     - 100.2%
     - no
   * - 250 ps
     - 92.2%
     - -2.4%
     - 101.3%
     - yes

The shortest lead from which every longer scanned lead evaluates is 250 ps at
ss. At leads of 0 ps to 80 ps the node is at most partly discharged and Y
stays below 1% of VDD until CK falls, so the late-input arc alone would let
STA pass a stage that does not evaluate. At 240 ps Y reaches VDD only after
CK has fallen. X above VDD at short leads is the charge that
the CK rise couples onto the node.

3. Findings of the first layouts
--------------------------------

Drawing the release 1 cells raised the two points below. Each is fixed or
listed, as the table shows.

.. list-table::
   :header-rows: 1
   :widths: 6 40 24 30

   * - id
     - failing case
     - fix
     - covered by
   * - L1
     - A gate finger that starts at the nMOS band edge (y = 0.22 um) puts its
       GatPoly endcap 0.04 um from the row edge, so the endcaps of two rows
       that share the VSS rail are 0.08 um apart (Gat.b needs 0.18 um).
     - Gate fingers in the nMOS band start at y = 0.27 um, half of Gat.b plus
       Gat.c from the row edge, so the widest nMOS finger is 0.69 um. Taps
       still use the whole band.
     - Signoff run signoff/cladomo.toml, check abutment, which places every
       cell above and below a mirrored row.
   * - L2
     - Signoff's lvs does not judge a tap's ties in its own cell. With the
       ptap contacts of clTAP removed (fault tap_no_ptap), no lvs item went
       from pass to fail.
     - The project's own tie check, cladomo/tapcheck.py, stands in as the
       fault tap_no_ptap_ties, and the item is listed in signoff/pending with
       a reason that starts with 'tool:'.
     - tests/test_tapcheck.py and the faults check of the signoff run. The
       routed block of the release 1 block issue will let signoff compare
       each transistor's body.
