Cladomo design review
=====================

Cladomo is a library of footed domino cells with no keeper, drawn for IHP
SG13G2 on a 3.36 um row. Its plan, "Cladomo architecture", was reviewed before
design work in "Design review of the architecture", which lists findings R1 to
R12 and the fix made to the plan for each. A second review of the plan later
raised four timing cases for the domino cells, and drawing the release 1 cells
raised two points of layout. Measurement of the first cells after the first
landing then changed the plan again, and section 3 of the same review lists
these changes as findings M1 to M4 and D1 to D5, and its section 4 lists the
changes after the release 1 characterisation. This document records, in the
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
     - Measured with the release 1 characteriser on 2 cores (taskset, 2
       workers): 34 s for every release 1 cell at both corners, in 138 ngspice
       runs. The projection for the full library is given in section 4.2.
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
     - signoff's arcs check passes on clDAND2 at both corners, with its
       energy items and its evaluate arc in the slowest true state (A and B
       high, the only one of an AND2).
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
Case 2 needs clDSOP, which is not built yet, so it stands in signoff/pending
as review:case2. Cases 1, 3 and 4 are met by the domino constraints and the
discipline check, as the table below shows, and section 8 names their tests.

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
     - shown, met
     - The domino discipline check on each block's final netlist, and
       ``$nochange`` on a falling input while CK is high in the Verilog
       model, for the domino constraints issue (finding M4 of section 4). A
       hold constraint in the Liberty was planned first, but OpenSTA pairs it
       with the CK fall before the launch. Met (section 8).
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
     - shown, met
     - The CK low time that brings every dynamic node within 5% of VDD is
       characterised and published as min_pulse_width_low and as a Verilog
       width check. Y's own fall is timed by OpenSTA through the precharge
       arc at its real load (finding D15). The hold bench starts from that
       shortest precharge when it is built. Met (section 8).
   * - 4
     - A rising input that arrives just before CK falls leaves Y short of a
       full level and the node not discharged. The late-input arc has no
       constraint against CK fall, so STA accepts a path that never
       evaluates.
     - shown, met
     - A setup_falling arc with rise_constraint from every domino input to
       CK, the latest rise that still gives a full Y and a discharged node.
       Met (section 8).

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
       routed block of the release 1 block issue lets signoff compare each
       transistor's body, and the fault is caught there (section 6).

4. Changes after the first landing
----------------------------------

The first release 1 cells were measured after extraction and probed in
OpenROAD and OpenSTA, and the plan was changed where they failed. "Design
review of the architecture", section 3, lists the findings as M1 to M4 and
D1 to D5. Their tests come with the open parts of release 1, which the table
below names by the title of each issue.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - part
     - issue title
   * - repairs issue
     - Release 1 repairs: a tie with one stable state, pins in their own
       columns, and one registry of cells
   * - characterisation issue
     - Release 1 characterisation: Liberty at two corners, Verilog with
       specify, and the kit comparison
   * - template deck issue
     - Release 1 template rule deck in Ruby with its planted cases
   * - release 1 block issue
     - Release 1 routed block through the OpenROAD flow with the project's
       platform
   * - datasheets issue
     - Release 1 datasheets and the results page
   * - domino constraints issue
     - Release 1 domino constraints: minimum CK low, late rise, and the
       discipline check on blocks

Each finding is listed below with the test or run that covers it at the end of
the repairs issue, or the part that brings it. M1 and D1 are covered, M2 is
covered in part, and every other row names a later part. Sections named in the
fix column are those of "Cladomo architecture".

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The cross-coupled clTIE (the HI pMOS gated by LO, the LO nMOS gated
       by HI) settles with HI below 1 mV and LO at VDD after a supply ramp
       from 0 V with 1 uA drawn from each output, at tt, ss and ff on the
       extracted netlist. Started inverted with no load, it recovers only
       after 2 to 16 us.
     - high
     - The gate of each output device is set by a diode-connected device, so
       the tie has one stable state. The stated bench tie_powerup requires
       HI and VDD less LO to be at least 95% of VDD (sections 4, 7.2).
     - Signoff run signoff/cladomo.toml, check spec, on the stated bench tie
       (benches/tie/tie_powerup.sp, spec row tie_powerup) at
       typ_1p20V_25C and slow_1p08V_125C. The library configuration has no
       ff corner, so sign-off runs only tt and ss. tests/test_tie_bench.py
       runs the same deck on the cross-coupled pair kept in tests/cases/tie/
       and requires it to fail.
   * - M2
     - The A and B pins of the first clDAND2 reach an on-grid Via1 only in
       the Metal2 column at x = 0.72 um. In an eight-input clDAND2 tree routed
       in OpenROAD, the detailed router needed 7 iterations to clear 15 Metal2
       spacing violations at those inputs.
     - medium
     - Every signal pin holds a Via1 landing on one of Metal1 tracks 2 to 6
       in a Metal2 column that no other pin of the cell reaches (section 2).
     - tests/test_pins.py, which finds on the GDS of every release 1 cell the
       Metal2 columns where each signal pin holds an on-grid Via1 landing on
       Metal1 tracks 2 to 6, and requires a column of its own for each
       signal pin. Its planted cases in tests/cases/pins/ are a shared
       column taken from the first clDAND2 and a case just past the landing
       size. The pin-on-track rule of the template deck comes with the
       template deck issue, and the and8 router log with the release 1
       block issue.
   * - M3
     - The track file of the installed ORFS ihp-sg13g2 platform (Metal1
       pitch 0.48 um, Metal2 pitch 0.42 um) leaves clDAND2 with no valid
       pin access pattern at three of seven Metal2 phases, and routing stops
       with DRT-0085.
     - high
     - The platform makes its Metal1 and Metal2 tracks from the row template
       (sections 2, 6.4).
     - The and8 flow run in CI, with the release 1 block issue (section
       6).
   * - M4
     - A hold_falling constraint from an input to CK does not stop the input
       falling while CK is high. OpenSTA pairs it with the CK fall before
       the launch, so a register launched on CK rise shows 1.15 ns of met
       slack at a 2 ns period. nochange_high_low is dropped without a
       warning.
     - high
     - The domino discipline check on the final netlist of each block, and
       ``$nochange`` in the Verilog model (sections 5.3, 7.5).
     - The planted netlists of the discipline check, and the slack that
       OpenSTA reports for the same netlist recorded beside the check's
       refusal (section 8).
   * - D1
     - Extraction with ``parasitics = "rc"`` fails on every tapless cell with
       transistors, because Magic keeps the NWell and the substrate as nets
       of their own (clINV_2: "port VDD lacks 1 sg13_lv_pmos body").
     - high
     - Capacitance-only extraction for every cell, stated in the datasheets
       (section 7.1).
     - Signoff run signoff/cladomo.toml, check pex, on every release 1 cell,
       extracted with ``parasitics = "c"`` (the default). The README states
       it. The statement in the datasheets comes with the datasheets issue.
   * - D2
     - The Liberty function ``CK & A & B`` is symmetric, so
       ``repair_timing -sequence swap`` exchanged the A and CK pins of
       clDAND2 to mend setup slack, and the routed LVS agreed with the
       swapped netlist. With no buffer cell, ``buffer_ports`` and the
       floorplan ``repair_timing`` stop with RSZ-0022.
     - high
     - ``SKIP_PIN_SWAP = 1``, the steps that need a buffer turned off until
       clBUF_4 exists, and a discipline check that refuses a CK pin that
       does not trace to the clock root (sections 6.4, 7.5).
     - The and8 flow run (section 6), and a planted netlist with swapped
       pins that the discipline check refuses (section 8).
   * - D3
     - The flow buffers the ports by default, so every port-fed domino input
       of the final netlist is driven by clBUF_4, which the first wording of
       the discipline check refused. The launch edges of the ports are given
       in the SDC, which the check did not read.
     - medium
     - The check reads the SDC, looks through non-inverting buffers on data
       and clock nets, and runs on the final netlist (section 7.5).
     - The discipline check on the and8 final netlist and a planted port
       with a rising-edge input delay (section 8). The cla4 final netlist
       follows in release 2.
   * - D4
     - ``tapcell -distance 19.2`` places no tap in rows shorter than
       19.2 um and none in alternate inner rows of 26 um, and reports this
       only as information.
     - high
     - clTAP is also the endcap, and the flow stops when two taps of a row
       lie more than 40 sites apart (section 6.4).
     - The and8 flow run and signoff's routed DRC (LU.a, LU.b), with the
       release 1 block issue (section 6).
   * - D5
     - signoff does not simulate min_pulse_width_low and finds no race for
       setup_falling. A minimum CK low of 80 ps taken from the node alone
       (extracted clDAND2, ss) is shorter than the 113 ps in which Y falls,
       so a stage on the same CK would see a stale high input. The hold
       bench started from a full precharge, which left up to 5% of VDD of
       its margin unproven.
     - medium
     - The minimum CK low first also needed Y below 10% of VDD at the
       largest load, which D15 replaced (section 8). The constraint bench proves setup, late rise and minimum CK low, and
       the hold bench starts after exactly the minimum CK low (sections 5.3,
       7.3, 7.5).
     - The constraint bench at both corners, each figure failing one stated
       step past its value (section 8). The hold bench and its start come
       with the release 2 proof benches.

4.1 Step of the setup bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The setup bench states the step by which a late input fall must disturb the
dynamic node in picoseconds, not as 30% of the setup time. The setup time of
the extracted clDAND2 is negative, so a step of 30% of it would have the
wrong sign and move the fall earlier. The bench takes a step of 10 ps
(``bench_step_ps`` in the characterisation settings), which is larger than
the 6.25 ps to which the characteriser's 6-step bisection in a 400 ps bracket
finds each value.

The characterised setup times are more negative than the -45 to -65 ps that
"Cladomo architecture", section 5.3, quotes, because the definition holds the
node above the output threshold plus 5% of VDD and not the output alone. The
values of the release 1 characterisation, taken at a CK slew of 174 ps, are
listed below in ps. Section 5 gives the values taken since then at the
sharpest CK slew.

.. list-table::
   :header-rows: 1

   * - input, corner
     - data slew 18.6 ps
     - 174 ps
     - 640.8 ps
   * - A, typ_1p20V_25C
     - -87.5
     - -131.3
     - -156.3
   * - B, typ_1p20V_25C
     - -81.3
     - -118.8
     - -150.0
   * - A, slow_1p08V_125C
     - -125.0
     - -175.0
     - -243.8
   * - B, slow_1p08V_125C
     - -112.5
     - -162.5
     - -237.5

4.2 Characterisation time
~~~~~~~~~~~~~~~~~~~~~~~~~

The release 1 cells at both corners took 34 s on 2 cores (``taskset -c 0,1``
with 2 workers), in 138 ngspice runs. clDAND2 takes most of it, 29 s of run
time a corner, of which the two setup searches take 20 s (50 runs of a 50 ns
transient, 0.4 s each), the 25 clock-arc points 3.6 s and the two 3 by 3
late-input tables 3.2 s.

The setup transient takes steps of at most 5 ps from the input fall to 1.5 ns
after both edges, and of up to 100 ps over the rest of the 50 ns phase. With
a longest step of 100 ps throughout, the lowest node voltage read about 6 mV
high at the setup time of A at the typical corner (0.682 V against 0.676 V
with steps of 1 ps), which moves the limit by about 0.7 ps in the unsafe
direction. Steps of 5 ps throughout gave the same setup times as the present
settings and took 77 s.

Scaled to the grids of "Cladomo architecture", section 6.3, the five domino
cells need 125 clock-arc points, 270 late-input points and 90 setup points a
corner, and each setup point takes 8 runs (two bracket checks and 6 steps).
At the measured 0.14 s, 0.18 s and 0.4 s a transient of clDAND2, and with
twice that time a transient for the larger cells, this is about 12 minutes
on 2 cores for both corners, within the 15 minutes of its budget.

5. Changes after the release 1 characterisation
-----------------------------------------------

The characterised Liberty, the template deck and the repaired cells were
measured against decks and cases written apart from the project's, and "Design
review of the architecture", section 4, lists the changes as M5 to M14 and D6
to D14. The rows that the release 1 repairs issue covers are listed below with
the test or run that covers each. M8 and D9 belong to the block SDCs, so they
name the part that brings them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M5
     - The setup of clDAND2 was taken at a CK slew of 174 ps only, and
       OpenSTA reads a one-point index as flat. At tt with an 18.6 ps input
       slew, A may fall only 50.0 ps after an 18.6 ps CK rise, against
       87.5 ps in the Liberty.
     - high
     - The setup is taken at the sharpest CK slew of the grid (sections 5.3,
       6.3).
     - The settings loader refuses any other CK slew for the setup grid
       (tests/test_characterise.py, test_setup_is_taken_at_the_sharpest_clock_slew,
       with 0.0187 ns just past it). The setup bench (``make setup-bench``, run
       by ``make check``) proves the measured value of A and B at the 18.6 ps
       CK slew at both corners and finds the node disturbed 10 ps later. The
       measured A value at tt and 18.6 ps is now -50.0 ps.
   * - M6
     - A domino input rises in evaluate, when its channel is fully formed.
       clDAND2 A then draws 1.55 fF (tt) and 1.50 fF (ss), against 0.755 fF
       in the Liberty, which was taken with CK low.
     - medium
     - The rise capacitance range runs from the CK-low to the CK-high value,
       and CK's capacitance is the greatest over the input states (section
       5.3).
     - The Liberty now gives A 1.547 fF (tt) and 1.500 fF (ss) at the upper
       end. tests/test_input_capacitance.py compares the evaluate value at tt
       with a deck of its own that charges A with a constant current (1.386 fF,
       10.4% under, within the 15% bound), and tests/test_characterise.py holds
       the choice of each value by phase, CK's greatest value in both orders
       of the states. At ss the constant-current deck reads 20% to 31% under
       the Liberty, because the node under A is still falling when A reaches
       VDD, so the second method is bound at tt only. signoff's arcs and
       liberty checks pass with no ``differs`` key.
   * - M7
     - The template deck named a pin only through a text inside its shape and
       judged the landing on the pin layer alone. A label moved off its pin, a
       label on the pin layer and a landing with no Metal1 under it passed.
     - medium
     - Every Metal1 pin shape is judged, and a landing must be held by Metal1
       drawing (section 7.5).
     - The label rule and the pin rule of rules/cladomo_template.lydrc, with
       planted cases just past each limit in tests/cases/template/ and
       tests/test_template_deck.py.
   * - M8
     - OpenSTA takes clDAND2 as a register on CK rise, reports the level to
       level evaluate paths of a routed and8 as unconstrained, and times an
       input launched in precharge straight through to Y.
     - high
     - Block SDCs launch inputs at the CK fall and take outputs at the next
       CK fall, and the late-rise constraint bounds each level (section 6.4).
     - The and8 timing report with the release 1 block issue (section 6),
       and the OpenSTA cases of the domino constraints issue. Not built
       yet.
   * - M9
     - The mos_stack PCell accepted an nMOS finger of 0.74 um, although the
       GatPoly endcap must keep half of Gat.b from the row edge, which leaves
       0.69 um.
     - low
     - The widest nMOS finger is 0.69 um (section 2).
     - tests/test_primitives.py: a 0.69 um finger is drawn and one grid step
       more is refused, through the primitive and through the PCell.
   * - D6
     - A setup table over both the data slew and the CK slew triples the setup
       runs, about 82 minutes of CI on 2 cores for the release 2 cells.
     - high
     - One CK-slew point, the sharpest, which is safe for every slower clock
       (sections 6.3, 8.3).
     - The settings loader, as for M5, and the characterisation time of
       section 5.1.
   * - D7
     - A negative setup lets OpenSTA pass an input that falls 110 ps after the
       CK rise on and8.
     - medium
     - The Liberty gives the greater of the measured setup and 0, and the
       measured figure is kept as the margin (section 5.3).
     - tests/test_characterise.py, test_no_setup_in_the_liberty_is_negative,
       over every committed Liberty, and the values just past 0 in
       test_setup_is_raised_to_zero_just_past_it. The measured values stand in
       the ``measured_fall_constraint`` attribute, which the setup bench reads.
   * - D8
     - OpenSTA's max analysis reads ``rise_capacitance_range``, not
       ``rise_capacitance``, so a driving clINV_2 still saw 0.78 fF with only
       the latter raised.
     - medium
     - The evaluate-phase value is the upper end of the range (section 5.3).
     - tests/test_input_capacitance.py reads the committed Liberty in OpenSTA
       and shows that the delay of a clINV_2 driving A follows the upper end of
       the range, also with ``rise_capacitance`` alone edited.
   * - D9
     - With an ideal clock, OpenSTA reads the CK-slew index at
       ``set_clock_transition``.
     - low
     - Block SDCs set a propagated clock with a stated CK port drive (section
       6.4).
     - The and8 SDC with the release 1 block issue (section 6), and the
       cla4 SDC with release 2. Not built yet.

5.1 Measured setup times and characterisation time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The setup times measured at the 18.6 ps CK slew are listed below in ps. The
Liberty writes each as 0 and keeps the measured value beside it.

.. list-table::
   :header-rows: 1

   * - input, corner
     - data slew 18.6 ps
     - 174 ps
     - 640.8 ps
   * - A, typ_1p20V_25C
     - -50.0
     - -93.75
     - -125.0
   * - B, typ_1p20V_25C
     - -43.75
     - -87.5
     - -125.0
   * - A, slow_1p08V_125C
     - -75.0
     - -131.25
     - -200.0
   * - B, slow_1p08V_125C
     - -62.5
     - -118.75
     - -200.0

The release 1 cells at both corners now take 54 s on 2 cores (``taskset -c
0,1`` with 2 workers, idle machine), in 142 ngspice runs, against the 34 s of
section 4.2. clDAND2 takes 49 s of run time at tt, of which the two setup
searches take 31 s (50 runs of a 50 ns transient, 0.63 s each on the sharper
CK edge), the 25 clock-arc points 6.5 s, the two late-input tables 5.9 s and
the three pins 5.3 s, which hold the two new runs with CK high for the
evaluate capacitance and the settled clock cycle before each quiet toggle.

6. Changes with the release 1 block
-----------------------------------

The and8 block was placed and routed by the OpenROAD flow scripts with the
project's platform, ``platform/cladomo``, and timed by OpenSTA at both
corners. The findings of the earlier sections that the block covers are
listed below. The figures come from ``make block`` and ``make block-timing``
on the checkout of this change, and the timing report is committed as
``doc/and8_timing.md``, which names its run.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - id
     - fix as built
     - covered by
   * - M2
     - Every signal pin has a Metal2 column of its own.
     - The detailed router of the and8 run ends with 0 violations on
       111 um of wire and 49 vias. The counts of its four iterations vary
       from run to run (2, 3, 3, 0 and 3, 6, 6, 0 in two runs of this
       change), so a result is judged on the final count, never on the
       iterations.
   * - M3
     - ``make_tracks.tcl`` of the platform makes Metal1 and Metal2 tracks
       from the row template through ``build/platform/template.tcl``,
       written by ``cladomo.platform``.
     - The and8 flow run in CI (``make block``, run by ``make check``), which
       routes every pin. tests/test_platform.py reads the tracks back in
       OpenROAD and compares them with the template.
   * - D2
     - ``SKIP_PIN_SWAP = 1``. ``platform.tcl`` replaces the repair helpers
       and ``clock_tree_synthesis`` with a message, and the flow's port
       buffering, floorplan repair and timing-driven placement are off.
     - The and8 flow run. The discipline check refuses a swapped CK pin
       (section 8).
   * - D4
     - clTAP is the tap and the endcap at a tapcell distance of 16 sites, and
       the tapcell step stops the flow when a row does not start and end with
       a tap or two neighbouring taps lie more than 40 sites apart.
     - tests/test_platform.py places taps 40 sites apart (passes) and 41
       sites apart (fails), rows with no tap or with no tap at an end
       (fail), and a tapcell distance of 25 um, which must stop the step.
       signoff's routed DRC of and8 finds no marker.
   * - L2
     - The fault tap_no_ptap rebuilds the views and the block.
     - signoff's faults check: the routed LVS reports that port VSS lacks 31
       sg13_lv_nmos bodies, so the fault is caught by ``routed:lvs``, and its
       'tool:' row is removed from ``signoff/pending``.
   * - M8
     - The and8 SDC launches the data ports at the CK fall and takes Y and YN
       at the next CK fall (``blocks/and8/and8.sdc``).
     - The timing report, section 4, says which check bounds each stage. The
       fall of every level's data pin is checked against the next CK rise
       by setup_rising, now that the Liberty's setup is 0 or more, so the
       level-to-level paths are no longer unconstrained. The rise of a
       data pin is checked against the CK fall by setup_falling (section
       8).
   * - D9
     - The and8 SDC sets a propagated clock and a 20 ps slew on the CK port.
     - The timing report, section 2. The cla4 SDC follows in release 2.
   * - M11
     - The platform settings of "Cladomo architecture", section 6.4, with
       TopMetal1 straps that carry the supply pins and join the rails of
       every row.
     - The IR analysis of the flow's final report runs on both nets
       (worst drop under 0.07 mV on each net in two runs), and signoff's routed LVS
       finds one VDD net.
   * - D11
     - Every path of the platform and the block's configuration is relative
       to the project's root, and the fault's build re-runs the flow.
     - signoff's faults check, as for L2.

The and8 block at the period of 1.5 ns is listed below at both corners. At
1.25 ns the evaluate chain to YN misses by 19.7 ps at slow_1p08V_125C in an
OpenSTA run on the same routed block with the present Liberty, so the SDC
states 1.5 ns.

.. list-table::
   :header-rows: 1

   * - corner
     - worst setup slack
     - worst hold slack
     - worst path
   * - typ_1p20V_25C
     - 313.9 ps at YN
     - 181.5 ps at Y (precharge)
     - u_l1_3 CK to Y, u_l2_1 B to Y, u_l3_0 B to Y, u_inv to YN
   * - slow_1p08V_125C
     - 105.3 ps at YN
     - 225.3 ps at Y (precharge)
     - the same

"Cladomo architecture", section 6.4, says that OpenSTA reports the
level-to-level evaluate paths as unconstrained. That was measured with a
negative setup in the Liberty. With the setup raised to 0 and the late rise
in the Liberty (section 8), every data pin is checked on both edges, and
the one unconstrained endpoint of and8 is u_l1_3/B, which clTIE holds at
1.

7. Changes with the datasheets
------------------------------

Each release 1 cell has a datasheet, ``doc/cells/CELL.md``, written by
``cladomo.datasheet`` from the Liberty, the LEF and the locked limits. The
measured figures of sign-off are written after the run by ``cladomo.results``
into the results page. The finding that this change covers is listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - id
     - fix as built
     - covered by
   * - R6
     - The datasheets hold only Liberty, LEF and limit figures, so they are
       the same before and after sign-off. ``doc/results.md`` names the
       commit, the date and the corners of its run and is not under
       ``[[rebuilt]]``.
     - signoff's rebuilt check on ``doc/cells`` in CI on a fresh clone, and
       the fault datasheet_swapped_columns, which swaps the delay and slew
       of every arc and must be caught by that check.

The delays and slews of the datasheets are interpolated in the Liberty
tables at 20 ps and 10 fF. tests/test_datasheet.py compares them, for the
four arcs of clDAND2 and the two of clINV_2 at typ_1p20V_25C, with
OpenSTA's own delay calculation (``report_dcalc``) at the same point, and
each kind of figure of a small Liberty case (tests/cases/datasheet) with
the mean of the four table entries around the stated point.

8. Changes with the domino constraints
--------------------------------------

clDAND2's Liberty now bounds the three misuses of a domino cell that cases 1,
3 and 4 raised. The characteriser takes the minimum CK low at the library's
CK slew limit of 0.174 ns, which is also CK's ``max_transition``, and the
late rise of each data input at every CK slew of the clock grid up to that
limit, writing each row as its greatest. OpenSTA checks both on a block, and
the discipline check refuses an input that can fall while CK is high. The
findings that this change covers are listed below. Sections named in the
fix column are those of "Cladomo architecture", and D15 is a finding of
"Design review of the architecture", section 5.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - id
     - fix as built
     - covered by
   * - M4
     - ``cladomo.discipline`` reads a block's final netlist, its SDC and
       the Liberty files, and refuses a domino data input whose source is
       not a domino output of the same clock, a tie cell, or a port or
       register launched on the CK fall (section 7.5). The Verilog model
       carries ``$nochange`` on each falling data input while CK is high.
     - tests/test_discipline.py: the planted netlists of
       tests/cases/discipline/ (written by ``make_cases.py`` there) are
       refused with the instance and pin named, and the routed and8 passes.
       ``make discipline`` runs the check on and8 in CI. Case 1 is recorded
       side by side below.
   * - D2
     - The discipline check traces every domino CK pin to the port of
       ``create_clock`` through non-inverting buffers.
     - The planted netlist with clDAND2's CK and A pins swapped is refused
       (tests/test_discipline.py).
   * - D3
     - The check reads the SDC's launch edges and looks through
       non-inverting buffers on data and clock nets.
     - A planted port with a rising-edge input delay is refused, and a chain
       of two buffers of a small test Liberty is looked through on a data
       net and on CK. The cla4 final netlist follows in release 2.
   * - D5
     - The constraint bench proves the setup, the late rise and the minimum
       CK low of clDAND2 at one grid point a corner, each at its Liberty
       value and one stated step of 10 ps past it (section 7.5).
     - signoff's bench ``constraint`` at both corners, bound by the project's
       spec row constraint_cases (no case may miss), and
       tests/test_constraint_bench.py, whose Liberty copies move each figure
       30 ps either way and must be caught. The hold bench's start after
       exactly the minimum CK low comes with the release 2 hold bench.
   * - D15
     - Setup at the sharpest CK slew, the minimum CK low at the CK slew
       limit, and the late rise as the greatest over the CK slews of
       18.6, 96.6 and 174 ps. CK's ``max_transition`` is 0.174 ns, and the
       and8 SDC caps the clock path's slew at the same value.
     - The constraint bench runs each figure at the CK slew where the
       Liberty takes it, prints the late rise at every CK slew beside the
       written one, and shows that the minimum CK low taken at the sharpest
       CK slew fails at the limit. The fault min_low_sharpest_slew, a
       characteriser that takes the minimum CK low at the sharpest CK slew,
       is caught by the spec row constraint_cases. The planted SDCs of
       tests/test_blocktiming.py break the minimum CK low, the late rise
       and the CK slew limit 1 ps past each and pass 1 ps inside it.

The minimum CK low is the CK low time, 50% to 50% with both CK edges at
the slew limit, after which the dynamic node is within 5% of VDD where the
next CK rise starts. The node is read there and not at the rise's 50% point,
because the rising edge couples it above VDD: after a 300 ps low phase it
lies above VDD at the 50% point and below VDD where the rise starts, in every
data state at both corners
(tests/test_constraint_bench.py::test_rising_edge_couples_the_node_above_its_precharged_level). At typ_1p20V_25C the low time is shorter than one CK ramp of
290 ps, so the characteriser and the bench draw CK as a runt pulse that
turns on its falling ramp and keeps the 50% to 50% time. The late rise is
taken at the smallest load of the clock grid (1 fF), because Y's own rise
at its real load is timed by OpenSTA through the late-input arc. The figures
of the committed Liberty are listed below, in ps.

.. list-table::
   :header-rows: 1

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - minimum CK low at a CK slew of 174 ps (Liberty)
     - 260
     - 315
   * - minimum CK low at a CK slew of 18.6 ps (constraint bench)
     - 85
     - 120
   * - late rise of A at a data slew of 18.6, 174 and 640.8 ps
     - 106.3, 150.0, 206.3
     - 143.8, 200.0, 300.0
   * - late rise of B at the same data slews
     - 118.8, 162.5, 225.0
     - 156.3, 218.8, 325.0

The late rise grows with the CK slew at every data slew of both corners on
the extracted clDAND2 at 1 fF. "Cladomo architecture", section 5.3, quotes a
held-out figure that falls with the CK slew at slow_1p08V_125C (205.5 ps at
18.6 ps, 189.8 ps at 174 ps), whose load and output criterion are not
stated, so the two are not compared here. The written value is the
greatest, so it holds for either trend.

The routed and8 meets the new checks at its period of 1.5 ns, as listed
below from ``doc/and8_timing.md``.

.. list-table::
   :header-rows: 1

   * - check
     - worst slack, typ_1p20V_25C
     - worst slack, slow_1p08V_125C
   * - late rise (u_l3_0/B)
     - 452.0 ps
     - 298.3 ps
   * - minimum CK low (750 ps low phase)
     - 490.0 ps
     - 435.0 ps
   * - CK slew, max_transition 174 ps
     - 153.7 ps
     - 153.7 ps

OpenSTA 3.1 accepts ``set_max_transition -clock_path`` on the propagated CK
of and8 without a message but does not apply it, because its slew check
holds a clock pin to the clock-path limit only on an ideal clock. The block
timing report therefore compares the cap with the slew that OpenSTA reports
at every domino CK pin itself. CK's ``max_transition`` in the Liberty is
checked by OpenSTA as usual.

8.1 Case 1 in OpenSTA and in the discipline check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The netlist of case 1 (tests/cases/discipline/register_rise.v) drives A of a
clDAND2 from the kit's sg13g2_dfrbp_1 clocked on the CK rise, at a period of
2 ns, with the project's and the kit's typical Liberty files. The two
verdicts are listed below. tests/test_discipline.py holds both, so a change
that lets OpenSTA flag the fall, or the check pass it, fails the test.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - tool
     - verdict at u_l1_0/A
   * - OpenSTA 3.1 (``register_rise_sta.tcl``)
     - A falls 0.1727 ns after the CK rise, in the middle of evaluate. Its
       fall is checked only against the next CK rise (setup slack 1.8273 ns,
       met), and ``report_check_types -violators`` lists no violation.
   * - ``cladomo.discipline``
     - refused: "data input comes from register u_reg/Q (sg13g2_dfrbp_1),
       clocked on CLK, launched on the rise of CK"

9. Changes with the tables bench
--------------------------------

The tables bench (``benches/tables``) holds OpenSTA's reading of every delay
and slew table to ngspice at each index point and midpoint, and signoff runs
it with the rows ``table_cases`` and ``table_sweep``. The faults that it
covers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - fault
     - fix as built
   * - Interpolation up to 30% fast between table points
     - Loads added below the kit's second load of every grid, the slew
       0.0576 ns in clINV_2's, and 5 by 7 late-input tables, because the
       delay is concave in the load there. Both corners meet 5% or 2 ps.
   * - Slews at 1 fF up to 3.6 ps large
     - A timing point whose output edge is shorter than its input ramp is run
       again with the step bounded by that edge (``steps_per_edge``).

10. Changes to the stated limits of use
---------------------------------------

The finding below changed the README and the opening of every datasheet, and
no view.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - finding
     - fix as built
   * - Corners and simultaneous inputs not stated
     - The documents say that figures and rules hold at the two corners
       only, name the two rules that fail outside them, and warn that inputs
       rising together or with CK are slower than the single-input arcs.
