..  ---------------------------------------------------------------------------
..  design_review.rst   review findings of the stage plan and their cover
..  ---------------------------------------------------------------------------

=======================================
hub-radix stage plan: design review
=======================================

1  Review record
================

The plan of the pipeline stage was reviewed before design work by reviewers
who got only the requirements and the plan (rows R1 to R10, from "Design
review of the architecture"). The plan changed again after the first signed-off
stage, and one reviewer who got only the requirements and that plan found
rows P1 to P6 (section 6). After a schematic probe of a comparator on the
held gate, the plan moved the comparator onto its own sampled inputs, and
two reviewers who got only the requirements and that plan found rows Q1 to
Q6 and S1 to S4 (section 8). A later list of cases (rows C1 to C5) was read
from the plan and the specification without simulation. The first sizing
runs changed the plan (PMOS cascodes with a `vbp` port, reference steered in
during track, comparator preamplifier, rebuilt bootstrap, hold capacitor).
The changed plan was reviewed by one reviewer who got only the requirements
and the changed plan, while the sizing went on (rows N1 to N5). Every figure
below names the run that made it. "Schematic" and "extracted" runs are the
transfer and settle benches on the schematic netlist and on the netlist that
``signoff`` extracts from the layout.

2  First review
===============

The first review found the cases in the table below. The last column names
the run or test that covers each row now, or the issue where it will be
covered.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A bootstrap PMOS well on the switch gate is forward-biased by 1.2 V in
       every hold phase.
     - fatal
     - Every PMOS touching the top plate (MBC, MBT, MBU) has its well on the
       top plate, in a well of its own.
     - LVS (well net `top`); `settle.stress_v` includes the forward bias of
       every junction.
   * - R2
     - With MM's drain on the next diode node the slope was 1.43 and the
       nonlinearity 1.0 %.
     - fatal
     - Low-voltage cascodes MCD and MCM on a common `vbc`.
     - transfer bench at 7 corners: slope 1.59 to 1.60, nonlinearity 0.11 to
       0.31 % (schematic, tt to ff 85 C).
   * - R3
     - The held gate couples to its drain; a reference step moved the held
       current by 7 % of I_FS.
     - fatal
     - Output cascode; alternating-input figure held by an own row.
     - `transfer.memory_lsb`, at most 0.5 LSB (own row `memory`): 0.07 to
       0.16 LSB (schematic, 7 corners).
   * - R4
     - The hold pedestal lowers the slope by about 5 %; a 2 % gain check
       against the DC slope would fail a working stage.
     - serious
     - Half-size dummy switch driven after MS opens; unit ratio 10 to 6 so
       that the measured slope sits near 1.6.
     - calibration-vs-DC test (issue 4 and the calibration row of the
       pending list).
   * - R5
     - Noise and supply cannot both be met by the fold topology.
     - fatal for the table
     - Supply is held; noise is searched and studied.
     - supply 0.565 to 0.572 mA (schematic, 7 corners); noise bench and the
       noise study are later work (pending rows noise and noise-study).
   * - R6
     - The gain window admits chains that fail DNL.
     - serious
     - Internal window of 1.60 to 1.70 at every corner and Monte Carlo
       sample, centred at 1.65 at tt (finding P6 moved it from 1.56 to
       1.66).
     - not met yet: the hand sizing gives 1.564 to 1.578 after extraction
       at the corners and 1.541 to 1.641 over 8 Monte Carlo samples at tt
       ("cm_stage: first hand sizing", sections 8.1 and 8.2). The engine's chain model and
       its search (sizing engine issue) and the chain bench over 40
       samples (pending rows gain_mc and dnl) will cover it.
   * - R7
     - The settling margin is under one time constant at ss 85 C.
     - serious
     - Every load on `g1` and `g2` counted; CH held at 96 fF.
     - settle bench at 7 corners on the extracted netlist.
   * - R8
     - Bootstrap devices see more than 1.32 V at the edges.
     - serious
     - Biased middle node `mid` on the discharge path.
     - `settle.stress_v` at most 1.32 V (own row `stress`). Not met: 1.56 to
       1.63 V on the extracted netlist at 7 corners (CI run on a clean clone
       of the nonlinearity repair, 2026-12-20), 1.50 to 1.53 V on the
       schematic; the largest pairs are logic nodes, and the bootstrap pair
       `pg` against `top` reaches 1.35 to 1.37 V on the schematic. Two
       attempts are recorded in "cm_stage: first hand sizing", section 8.
       Listed as pending.
   * - R9
     - CI would take about 89 minutes on 2 cores.
     - serious
     - KLU in every bench (3.1 times faster on the extracted settle bench,
       same result); short benches.
     - CI wall time printed by the CI script.
   * - R10
     - A bench that misses a node still prints a figure.
     - serious
     - Benches print figures only through post scripts whose operating-point
       checks must hold.
     - ``test_renamed_probe_node_gives_no_figure`` (renamed `xdut.g2` in a copy of
       the transfer bench).

3  Second list of cases
=======================

The cases below were read from the plan and the specification without
simulation. Each row says how it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The old decision, held through track, cuts off the next diode (x =
       0.9 after b = 0 gives -0.04 I_FS) just before MS opens.
     - serious
     - The reference is steered into the output from the start of track
       until the new decision (steering = decision OR phi).
     - fixed; the memory bench alternates 0.3/0.7 and 0/1 every sample, and
       `memory.memory_lsb` is held at 0.5 LSB by the own row `memory`.
   * - C2
     - The slice bias generator is not a planned cell, so every row passes
       with bench voltages.
     - serious
     - A `cm_bias` cell with replicas of the fold, the cascodes and the
       threshold.
     - not built yet; the benches use ideal currents into kit replicas,
       copied onto the bias lines by ideal buffers (row B1).
   * - C3
     - The DNL row tests the calibration with its own extracted gains.
     - serious
     - The chain run decodes the transistor chain's own decisions at inputs
       not used in the fit, and prints no DNL when the code error is over a
       stated bound.
     - not built yet (calibration row of the pending list).
   * - C4
     - The SRAM stores 8-bit words while a slice gives 13 raw decisions.
     - serious
     - Store the 13 decisions, aligned by registers, in 16-bit words; weight
       after read-out.
     - not built yet (SRAM rows of the pending list).
   * - C5
     - The first stage's comparator decides on a later input than the one
       sampled.
     - serious
     - The slice input must be held from before the sampling edge of stage 1
       until its decision is latched. On the extracted layout the latch
       resolves 0.9 ns after the edge at ss 85 C, so the hold must last at
       least 1 ns.
     - still open: rule written into the port table of the datasheet; a
       moving-input test is not built yet.

4  Review of the changed plan
=============================

The findings of the review of the changed plan and their present state are
below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - At hold entry MBT stayed on against the weak pull-down; `g1` fell by
       101 to 150 mV while MS conducted, and the held slope spread by 13 %.
     - fatal
     - `pg` is lifted to the top plate by MBU (gate `gb`, well `top`); MBK
       takes its gate from `mid`, so MBT turns on only after the discharge
       path is off; the bottom plate is grounded by the hold signal only
       after `gb` has fallen.
     - transfer and settle on the extracted netlist at 7 corners. The MBD
       edge stress is not met (row R8).
   * - N2
     - The preamplifier does not recover from the `g1` kick inside the
       non-overlap.
     - serious
     - The switch and MBI charge kick is recovered before the latch fires
       (0.5 ns after the edge on the extracted layout); no equalizing
       switch.
     - partly: the comparator decisions of every transfer level are read
       and grouped; the threshold error under mismatch is checked with the
       engine (issue 4).
   * - N3
     - The comparator offset budget leaves out the latch.
     - serious
     - Latch and load mismatch referred through the preamplifier gain.
     - engine (issue 4).
   * - N4
     - The PMOS cascodes run short of headroom at the highest next-stage
       node, not the lowest.
     - serious
     - MF and MFC are checked in saturation at every sampled level.
     - transfer operating-point checks (hold only; the track state with the
       reference steered in is not checked).
   * - N5
     - The plan's noise baseline was taken at 630 uA, over the supply row.
     - minor
     - Hand sizing at I_FS = 160 uA.
     - supply 0.528 to 0.535 mA (schematic, 7 corners, ``signoff sim`` runs
       of 2026-12-20); the extracted figures are those of the last
       ``signoff run``.

5  Findings of the project's own runs
=====================================

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - The bench bias lines were decoupled by 1 nF. Where ngspice found no
       operating point by stepping (schematic, tt) its transient operating
       point left the lines 30 to 140 mV off, the capacitors held them
       there, the preceding stage decided 1 at both input levels and the
       settle bench reported 0.87 % instead of 0.036 %.
     - serious
     - Lines copied from the replica nodes by ideal buffers; every bench
       prints the start and end voltage of each line and its post script
       refuses a run in which one moves by more than 1 mV.
     - drift tests in the measurement tests (each line, both signs, just
       past and inside the limit, in all three benches); the schematic
       table in the hand-sizing report.
   * - B2
     - Two PCell exports at once (signoff builds its faults side by side)
       overwrote each other's preprocessed modules in the shared temporary
       folder, and the build of the mirror_narrow fault failed in CI.
     - serious
     - Each export runs klayout with its own temporary folder.
     - layout test that two exports get different private folders.

6  Review of the plan after the first sign-off
==============================================

The plan was changed after the first signed-off stage (noise figures, the
complementary probe, the noise and chain benches, the CI budget and the SRAM
word). The findings of its review are below, each with the test or run that
covers it now or the issue that will.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - The comparators resolve 0.5 to 0.9 ns after the sampling edge, but
       the preceding stage re-enters track 0.5 ns after it and moves `g1` by
       0.07 I_FS at 0.6 ns and 0.37 I_FS at 0.9 ns. An input of 0.30 I_FS
       can decide 1, and the transfer fit, which uses the decision it got,
       never sees it.
     - fatal
     - Every comparator resolves inside the non-overlap at every corner;
       the latch clock waits only for the charge kick of MS and MBI.
     - not met: the settle bench's own row `decision_errors` (inputs of
       0.38 and 0.62 I_FS, each after a decision 0 of the preceding stage)
       counts 1 wrong decision at every corner after extraction, the input
       of 0.38 I_FS deciding 1, and the bench prints the decision time to
       `dout` (1.26 to 2.19 ns) and to the steering node `st` (1.05 to
       1.83 ns) for every step (``signoff sim signoff/stage.toml settle``,
       2026-12-21, "cm_stage: first hand sizing", section 9). The fix is
       the comparator with its own sampled inputs (rows Q6 and S1 to S4).
       Seen since in
       extracted runs: a level of 0.41 I_FS half steered at ss 0 C in one
       layout variant, and the two levels above the threshold 0.36 and
       0.44 % high in one Monte Carlo sample ("cm_stage: first hand
       sizing", sections 7.2 and 8.2).
   * - P2
     - The CI budget was short by about three times (stage runs 25 min,
       faults 19, a 40-sample chain 56, a full 16x16 pattern up to 50), and
       the one measured speed-up (reltol 1e-3) moved the nonlinearity by
       five times a tenth of its margin.
     - fatal
     - A cost table beside each budget item, a tolerance study per bench,
       a chain cost of at most 180 s a sample, a trimmed SRAM pattern array
       with the full bit-line load.
     - not covered yet: the cost table and tolerance study come with the
       sign-off cost issue; CI prints its wall time.
   * - P3
     - The threshold budget counted only the comparator pair and its
       replica. A mismatch run measured 0.107 I_FS at one sigma (18 of 40
       samples beyond the redundancy of 0.0625 I_FS), mostly from the
       single-unit `vth` replica and the preamplifier pair.
     - serious
     - The engine models MD against the replica, the pair, the latch and
       the fold tracking, and sizes them for 3 sigma inside the redundancy.
     - not covered yet: the threshold bench with its own row over 40
       samples (stage repairs of the comparator) and the engine's offset
       model held against it (sizing engine issue). A hand calculation from
       the kit's mismatch parameters gives MD alone 0.034 I_FS at one sigma,
       more than the 0.025 I_FS that 40 passing samples need, so the row
       needs a larger MD or a changed threshold scheme ("cm_stage: first
       hand sizing", section 6).
   * - P4
     - The memory and stress figures gated nothing, and a terminal-pair
       stress row that counted the switch's gate-to-bulk voltage (about
       2 V in track) could never pass.
     - serious
     - Both are own rows that gate CI: `memory` at 0.5 LSB and `stress` at
       1.32 V over VGS, VGD, VDS and junction forward bias, edges included,
       without the switch's gate-to-bulk voltage.
     - own rows `memory` and `stress` in the sign-off configuration; the
       stress row is not met yet (row R8).
   * - P5
     - Trnoise current sources at the input node cannot stand for the
       switch, which sits between `g1` and `g2` and carries about 30 % of
       the `g2` noise, so a correct design would read 16 % low; 200
       instants alone give 5 % of statistical error.
     - serious
     - A trnoise source at each device's own terminals, a voltage source
       in series with MS, at least 800 instants.
     - not covered yet: the trnoise check comes with the noise bench issue
       (pending row trnoise).
   * - P6
     - With exact weights the DNL follows the largest gap between output
       levels (0.53 LSB at a uniform gain of 1.58, 0.31 LSB at 1.65), and
       over 40 random chains a mean gain of 1.58 failed 0.5 LSB in 4 to 8
       samples.
     - serious
     - The gain is centred at 1.65 at tt and held between 1.60 and 1.70 at
       every corner and sample.
     - not met yet (row R6): the engine's chain model over 40 chains
       (sizing engine issue) and the chain bench's DNL over its 40 samples
       (pending rows gain_mc and dnl).

7  Findings of the repairs after the first sign-off
===================================================

The repairs of the nonlinearity after extraction found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B3
     - Nonlinearity after RC extraction of 0.577 % at ff 85 C and 0.406 % at
       ff 0 C (0.31 % at most on the schematic). The dumped reference ran
       along the `vss` track past the hold capacitor's landing and lifted
       its plate by 2.95 mV in decision-0 holds only, which tilted the
       slope of that half; single via pairs on the cascodes put the MM
       drains 2.7 mV below the MD drains at mid-scale; the mirror units and
       MRC ran below their saturation voltage.
     - serious
     - A `vss` feed after every group of the NMOS row; one stub for every
       two fingers on nets that carry the stage current; wider cascodes,
       steering switches and a narrower MRC with retuned `vbc` and `vbp`
       replicas; `vss` on the track above `g2`.
     - own rows `saturation` and `saturation_ends` (VDS - VDSAT of ten
       signal-path devices at 0 mV), `drain_match` and `drain_match_ends`
       (10 mV); the nonlinearity row at 7 corners after extraction;
       resistor-network figures in "cm_stage: first hand sizing",
       section 7.
   * - B4
     - With the mirror in saturation the held output follows `g2` more
       steeply, and 1.18 fF of wiring from `iin` to `g2` let the next input
       move the held gate: the memory figure rose to 1.9 to 2.75 LSB after
       extraction.
     - serious
     - Held-gate stubs face diode drain stubs (`nd` moves by -0.44 to -0.48
       times `g1`), six of them run 0.52 um on past their track, and the
       riser to the last hold capacitor no longer crosses `iin`.
     - own row `memory` at 7 corners after extraction; layout tests of the
       stub pattern, the six reaching stubs and their clamp below the upper
       row; AC and Magic cut figures in "cm_stage: first hand sizing",
       section 7.1.
   * - B5
     - The issue asks for 50 mV of design margin above VDSAT, but at
       ff 85 C the diode column leaves about 24 mV between MD at the top of
       the range and MCD at its bottom (MCD 3.9 mV at 0 I_FS, MMP 9.4 mV,
       MM 17.5 mV, MD 20.1 mV), and MRC has 23 mV at ss 85 C.
     - moderate
     - Not fixed: `vbc` can only move the margin between MD and MCD. The
       diode's current density and length come from the sizing engine,
       which holds the 50 mV as a sizing constraint.
     - own rows `saturation` and `saturation_ends` at 0 mV (met); the
       50 mV is not met (sizing engine issue).

8  Review of the comparator with its own samples
================================================

The comparator's input was moved off `g1`, because the decision raced the
preceding stage's return to track (row P1). One reviewer who got only the
requirements and the changed plan reported Q1 to Q5; the first change it
read (the preamplifier on the held gate `g2`) failed in a schematic
probe (Q6), so the plan moved the comparator onto its own sampled inputs,
which a second reviewer read (S1 to S4). Rows D1 to D3 are findings of the
project's own runs of that plan (2026-12-21, "cm_stage: first hand sizing",
section 9), rows D4 to D7 those of the next day (sections 9.4 and 9.5). The
stage as committed still compares `g1` directly.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - When a stage decides 0 its reference leaves the next stage's input at
       the moment of decision, inside that stage's track window; at
       ss 85 C 0.2 % needs about 3 ns, so the step must land within about
       1 ns of the sampling edge, and a near-threshold input makes the latch
       slower still.
     - serious
     - The latch fires as soon as the comparator's switches are open; the
       settling row holds on a near-threshold grid; the decision time to the
       steering node is printed and carried by the engine's settling model.
     - in part: the settle bench prints the time to the steering node `st`
       for every decision 0 (`steer_ns`, 1.05 to 1.83 ns after extraction)
       and to `dout` for every step; the near-threshold settling is the
       threshold bench's `settle_pct` (threshold bench issue), the settling
       model the sizing engine's.
   * - Q2
     - The redundancy of 0.0625 I_FS holds only at r = 1.6, and a threshold
       spread of 0.048 to 0.053 I_FS at one sigma cannot pass it at
       3 sigma.
     - serious
     - The residue is centred on the design gain and every stage is kept
       linear from -0.1 to 1.1 I_FS, with a tolerance of 0.10 I_FS at
       r = 1.70.
     - not covered yet: over-range rows and the threshold row over 10
       samples (threshold bench issue); the engine's chain model at
       r = 1.70 (sizing engine issue).
   * - Q3
     - A half-size dummy driven rail to rail leaves a pedestal of -5.6 to
       -8.0 mV on `g2`, so a threshold referred to the input reads
       0.074 I_FS high.
     - serious
     - The comparator samples `g1` and `vth` through equal switches; the
       pedestal shifts only the residue, is printed as
       `transfer.pedestal_ifs` and absorbed by centring c.
     - not covered yet: `transfer.pedestal_ifs` and the threshold bench
       (threshold bench issue), the engine's charge-injection model (sizing
       engine issue).
   * - Q4
     - With 8 samples in sign-off and 40 outside CI, a later change that
       lowers the mean gain passes CI while a stale 40-run table stands.
     - serious
     - The 40-run record names the digest of the netlist and GDS, and CI
       fails when the built digest differs while the Monte Carlo's pending
       row is absent.
     - not covered yet: comes with the chain bench and its Monte Carlo
       (pending rows gain_mc, dnl and montecarlo).
   * - Q5
     - With saturation as a check that voids a run, the mirror x1.4 fault
       prints no gain and fails the gain row for the wrong reason.
     - minor
     - Saturation and drain match are rows, never checks that void a run.
     - rows `saturation`, `saturation_ends`, `drain_match` and
       `drain_match_ends`; in the clean-clone CI run of 9dd7d7b
       (2026-12-21, read from its run folders) the mirror_wide fault printed
       a gain of 2.17 to 2.22 at all seven corners and failed the gain
       row.
   * - Q6
     - A schematic probe with the preamplifier on `g2`: memory 1.0 to
       1.5 LSB, settling 1.6 to 2.5 %, the threshold 0.047 I_FS apart after
       a low and a high previous input.
     - fatal for that change
     - Nothing of the comparator sits on `g2`; the comparator samples its
       own inputs through a preamplifier with diode loads and no
       hysteresis.
     - the change was not taken; the memory and settling rows at the seven
       corners after extraction cover `g2`. The own-sample comparator was
       drawn and not taken (rows D1 and D3).
   * - S1
     - The channel charge of `MS` kicks `g1` by about 17 mV, and a
       comparator switch still on passes it to `gc` but not to `tc`
       (0.014 to 0.030 I_FS); a shared `vth` line dilutes the `vth` kick.
     - serious
     - The comparator switches open no later than `MS`; the remaining kick,
       the hold nodes' kT/C and the line loading are lines of the threshold
       budget.
     - not covered yet: the threshold bench at seven corners without
       mismatch (threshold bench issue); row D1 found a larger kick from the
       wiring of the boosted gate.
   * - S2
     - A latch fired as soon as the switches open sees the preamplifier's
       lagging view of a moving input: 0.024 to 0.073 I_FS at
       0.57 I_FS/ns.
     - serious
     - The latch fires about four preamplifier time constants after the
       switches open; the threshold bench prints the shift at the largest
       slope, the chain its moving-input code error.
     - not covered yet: `threshold.slope_ifs` (threshold bench issue) and
       `chain.moving_lsb` (chain bench); row D3 found the four time
       constants out of reach of the present supply.
   * - S3
     - A near-threshold grid fixed around 0.5 I_FS misses the real
       threshold by 0.004 to 0.020 I_FS, and the slow-latch case goes
       unseen.
     - serious
     - The threshold bench finds the threshold in the same run and steps
       0.001 I_FS either side of it, with an own settling row.
     - not covered yet: `threshold.settle_pct` (threshold bench issue).
   * - S4
     - Over 10 samples a design at a true 3 sigma of 0.10 I_FS passes the
       threshold row with a chance of 0.42, so one fixed-seed draw decides.
     - minor
     - The engine designs for a predicted 3 sigma of at most 0.07 I_FS and
       holds the 10-sample sigma against the prediction within 0.61 to
       1.37 times.
     - not covered yet: the engine's threshold test (sizing engine issue).
   * - D1
     - With the comparator's switches on the boosted gate (0.3 um /
       0.13 um, 1 um / 0.5 um gate capacitors on `gc` and `tc`), the
       extraction coupled the boosted gate 2.5 to 3.0 fF into `gc` and
       1.3 fF into `tc` in both placements tried. In the first (switches
       beside MCD) the sampling edge at tt pulled `gc` down by 206 mV and
       `tc` by 164 mV, 43 mV apart (0.47 I_FS), the preamplifier lost its
       common mode and the latch took 1.5 ns; the nonlinearity was 0.55 %
       at ss 85 C and the memory figure 0.91 LSB there. The second (beside
       MS) was extracted but not simulated. On the schematic the same circuit met every row tried
       (settling 0.003 to 0.058 %, no wrong decision).
     - fatal for that layout
     - `gc` and `tc` need a front end drawn as one mirror-symmetric cell:
       both switches and hold capacitors side by side, the boosted gate
       entering on the axis, `vss` above and beside both hold nodes, and no
       clock or bootstrap wire over them. At 50 fF a hold node takes 29 mV
       per femtofarad of boosted-gate coupling, so the two couplings must
       agree within about 0.03 fF.
     - not covered yet: the comparator issue goes on; the extracted
       coupling of the boosted gate to each hold node is the figure to hold.
   * - D2
     - Driving every stack node of the logic (the NAND of `st`, the SR
       latch, the hold NOR) took the stress figure from 1.56 to 1.63 V to
       1.45 to 1.50 V after extraction, but raised the supply current to
       0.5985 mA at ff 0 C (1.5 uA from its row) and the nonlinearity to
       0.375 % at ss 0 C, and `dly1` against the supply was again the
       largest pair (1.50 V), kicked through its wiring.
     - serious
     - Not taken. The stress row needs the logic drawn with its fast nodes
       shielded or held by stronger drivers inside the supply budget.
     - the stress row stays open with the committed figures.
   * - D3
     - A static preamplifier with diode loads on the present 17 uA tail has
       a gain-bandwidth of 1.0 to 1.4 GHz with the latch's 2 um / 0.5 um
       pair as load (probe at tt: gain 2.52 with a 337 ps time constant,
       gain 1.72 with 283 ps), so a gain of 2.3 needs about 0.3 ns and four
       time constants about 1.2 ns (0.7 ns with a 1 um / 0.3 um latch
       pair), on top of a steering time that is already 1.8 ns at ss 85 C
       after extraction.
     - serious
     - The preamplifier's current, gain and latch input size are traded
       against the supply row in the sizing engine.
     - not covered yet: the sizing engine issue.
   * - D4
     - A mirror-symmetric comparator (front end, preamplifier and latch
       drawn about one axis in both rows, `gc` and `tc` on the track of
       `g2`) matched the extracted couplings of the two hold nodes to
       0.001 fF, and its near-threshold decisions were right at every
       corner with wider latch devices. But the sampling edge moved both
       hold nodes down by 65 to 140 mV together, which took the
       preamplifier's tail out of saturation at ff 85 C (gain 0.2 to 0.8 at
       the latch clock against 1.5 in track); diode loads of 2 um put the
       latch inputs near 0.62 V, where the latch took 0.85 to 1.08 ns to
       half swing at tt (0.44 ns in the committed stage); the variants that
       decided right missed the settling row at ff 85 C (0.455 and
       0.535 %), the memory row (0.54 to 1.15 LSB) and, with a 1 um switch,
       the supply row (0.609 mA).
     - fatal for those sizes
     - The hold nodes need a common-mode kick well under the preamplifier's
       headroom at ff 85 C (a larger hold capacitance or a kick that is
       cancelled), the latch inputs a common mode that gives it overdrive,
       and the supply budget for both; the comparator's sizes go to the
       sizing engine with these as constraints.
     - not covered yet: the comparator issue goes on; the figures are in
       section 9.5 of the hand-sizing report.
   * - D5
     - The committed preamplifier's cross-coupled loads (8 um diodes with
       4 um cross pair) on the held inputs did not leave the previous hold
       state within the track: at the latch clock its outputs stood 30 to
       61 mV the wrong way, and every input of 0.62 I_FS decided 0.
     - fatal for that load
     - A preamplifier on sampled inputs keeps diode loads, as the plan says
       (architecture, section 2.4).
     - the probe of section 9.5.
   * - D6
     - The stress figure was set by wiring, not by the devices: `dly1`
       coupled 5.9 fF to `phib` and 5.9 fF to `hold`, both falling when
       `phi` rises, through stubs side by side and end to end across the
       channel, while its own driver was switching.
     - serious
     - Clock-buffer, hold-gate, latch-stack and precharge stubs two slot
       pitches apart, no shared slot for `dly1` and `hold`, and the hold
       gate's `phi` device at its output: 1.33 to 1.38 V after extraction.
       In a probe with further changes a 4 um / 0.5 um PMOS capacitor on
       `dly1` brought its pairs to 1.30 to 1.32 V; it adds to the load whose
       delay sets the latch clock, which row D7 found to matter, and that
       delay was not measured.
     - the stress row, open with the new figures.
   * - D7
     - After the changes of row D6 the latch clock fires 0.1 ns earlier
       (0.30 against 0.40 ns after the sampling edge at tt), most likely
       because `dly1` carries less load, and the input of 0.38 I_FS decides
       right at six corners; only ss 85 C still decides 1 (row P1). Another
       layout of the same circuit decided it wrongly at every corner.
     - serious
     - Taken as a finding, not as the fix: the clock now fires 0.06 ns after
       the boosted gate is below 0.3 V at tt, so `g1` is still recovering
       from the channel charge of MS when the latch starts.
     - the decision_errors row, open at ss 85 C.
   * - D8
     - A decision 0 just under the switching point after a low input steers
       late; the residue misses 0.2 % at ss 0 C (0.71 %).
     - serious
     - None kept: faster steering, a faster preamplifier or held comparator
       inputs moved the threshold or step settling.
     - row `settling_nearby`, open.
