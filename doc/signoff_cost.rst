..  ---------------------------------------------------------------------------
..  signoff_cost.rst   sign-off cost and simulator tolerances of the benches
..  ---------------------------------------------------------------------------

==================================================
hub-radix sign-off cost and simulator tolerances
==================================================

1  Design
=========

The sign-off of the stage simulates three benches (transfer, memory and
settle) at the seven corners of the specification on the RC-extracted
netlist, and the planted faults simulate the row they must fail at every
corner again. Every bench deck holds three extracted stages (the preceding
stage, the stage under test and the load stage), so one run costs about three
stages times the periods of its schedule. Each run records its own cost:
ngspice's counters (`rusage all`) in the run folder and the user time of the
ngspice process, read from /proc by a short script at the end of the run,
in the log. ngspice's own timers read the wall clock, so they are not used.
`make costs` turns the run folders of the last `signoff run` into the
generated table "Cost of the sign-off benches" and prints the sum of the user
times of the spec and fault groups, which CI shows.

The runs of the sign-off are listed in the table below.

========================  ==========================  ============
group                     bench runs                  row simulated
========================  ==========================  ============
spec                      transfer, memory, settle    every row
fault mirror_wide         transfer                    gain
fault mirror_narrow       transfer                    gain
fault switch_narrow       settle                      settling
fault diode_short         none                        lvs
========================  ==========================  ============

2  Where the time goes
======================

The run of revision 9c38d69 with the cost lines added (2026-12-21, 8 cores
shared with the first runs of the study below) used 238.9 CPU-minutes of
ngspice: 121.4 in the spec group and 117.5 in the faults, and 51.8 minutes of
wall time for the whole `signoff run`. At tt the runs cost as below.

========  ===========  =========  ===========  ========  ==========  =====
bench     transistors  equations  time points  rejected  iterations  CPU s
========  ===========  =========  ===========  ========  ==========  =====
transfer  573          3606       7411         2435      33288       422
memory    573          3606       7488         2424      33633       473
settle    563          3516       4885         1452      20908       255
========  ===========  =========  ===========  ========  ==========  =====

Each extracted stage holds 187 transistors, 1712 resistors and 1525
capacitors. Of the transistors, 96 are fingers of the cascodes and of the fold
and reference sources (48 NMOS cascode fingers of 4 um, 20 PMOS cascode
fingers and 28 source fingers of 8 um). By ngspice's own timers, the
transfer run at ff 85 C spent 57 % of its time in device load and 35 % in
matrix factoring, at 3.35 iterations per time point tried. The time points cluster at the clock edges: in a tt transfer
run, the first 0.25 ns after each of the four edges of a slot took 750 to
950 of the 7411 points and the quiet parts of a window ran at the 100 ps step
limit. The cost of a run therefore follows the device instances and the
number of clock edges, and hardly the length of a quiet window.

3  Tolerance study
==================

3.1  Method
-----------

The decks and extracted cells of the run of section 2 were run again by
`python -m hubradix.study`, each with one option changed, at tt and at the
worst corner of each bench (ss 85 C for the nonlinearity and the memory, ff
85 C for the saturation margin and the supply, fs for the settling). For the
node order, the element lines of the extracted cell were shuffled with a
fixed seed ("o1" below), which numbers the nodes in another order as a
second extraction of the same layout would. A setting is kept only where
every figure with a row moves by less than a tenth of its margin to the limit
against the tightest setting, and where both node orders agree within that
too. The option sets are named in the table below. All of them keep
reltol = 1e-4, method = gear and rshunt = 1e12.

=======  ====================================  ==========================
name     options                               note
=======  ====================================  ==========================
t1       trtol = 1                             the benches until now
t3       trtol = 3
t7       trtol = 7                             ngspice's default
c15t7    trtol = 7, chgtol = 1e-15
c16t7    trtol = 7, chgtol = 1e-16
c16t1    trtol = 1, chgtol = 1e-16             the tightest
=======  ====================================  ==========================

ngspice's default chgtol is 1e-14 C, and the truncation-error check of a
node takes the larger of chgtol and reltol times its charge. The held gate
`g2` carries about 60 fC, so at the default its time step is set by a
charge error of 10 fC (0.1 V on its 100 fF), not by reltol. The held
output current, which the settling and memory rows read, is made in the
few steps where the switch opens, so its error follows that tolerance.

3.2  Settle bench
-----------------

The settling error at fs (limit 0.2 %) with both node orders is given below
(study runs of 2026-12-21).

=======  =============  =============  ==========  =====
setting  order 0 (%)    order 1 (%)    iterations  CPU s
=======  =============  =============  ==========  =====
t1       0.0848         0.0532         20992       250
t3       0.1610         0.0424         15547       233
t7       0.0485         0.0277         12531       167
c15t7    0.0325         0.0325         21712       269
c16t7    0.0374         0.0374         31215       444
c16t1    0.0384         0.0364         51662       610
=======  =============  =============  ==========  =====

With the default chgtol the figure scatters over a factor of 1.6 to 3.8
between node orders at every trtol, so the bench's setting until now (t1)
fails the node-order rule at fs: its figure moved by 0.032 %, where a tenth
of the margin is 0.012 %. With chgtol at 1e-15 or below, both orders agree
within 0.002 %, and c15t7 lies 0.006 % from the tightest setting (a tenth of
the margin is 0.016 %) at the cost of t1. At tt, c15t7 gave 0.0366 %,
c16t7 0.0396 and 0.0386 % in the two orders and t1 0.0327 and 0.0396 %.
A fresh extraction of the same layout, made by the sign-off run of section
4, names the pieces of the `iin` net in another order. With it, c15t7 gave
0.0228 % at tt and c16t7 0.0366 %, so c15t7 still scatters by up to
0.014 % there, inside a tenth of the margin (0.016 %) but not by much. The
stress figure moved by at most 0.008 V in every run (a tenth of its
distance to the limit is 0.028 V), and the decision time by at most
0.015 ns. The settle bench now runs at c15t7.

3.3  Transfer bench
-------------------

The nonlinearity at ss 85 C (limit 0.4 % of I_FS) is the transfer figure
nearest its limit. It is given below with the gain and the supply current,
whose figures moved by less than a tenth of their margins in every run.

=======  =============  =============  ==========  =====
setting  order 0 (%)    order 1 (%)    iterations  CPU s
=======  =============  =============  ==========  =====
t1       0.3365         0.3464         29982       371
t3       0.3275                        21902       314
t7       0.3631                        17142       240
c15t7    0.3398         0.3370         31176       386
c16t7    0.3504         0.3486         46428       647
c16t1    0.3572         0.3567         78091       769
=======  =============  =============  ==========  =====

The nonlinearity rises as the tolerance tightens, and only chgtol = 1e-16
with trtol = 1 holds both node orders within 0.0005 %. Against that
setting, t1 reads 0.020 % low and c15t7 0.017 % low, where a tenth of the
margin is 0.004 %. c16t1 costs 2.1 to 2.4 times t1, and c16t7 1.7 times.
Scaled from the CI run of 9c38d69 (239 CPU-minutes in 47 minutes), the
transfer runs (21 of the 42) at c16t1 would take CI to about 66 minutes,
past its limit of 60, and at c16t7 to about 57 minutes, above the
architecture's 50. The transfer bench runs at c15t7, whose node orders agree within
0.003 % at the cost of t1, and its nonlinearity at ss 85 C is read about
0.02 % of I_FS low. This is a listed miss of the study: no affordable
setting meets its rule for this figure. The row holds at the tightest
setting (0.357 % against 0.4 %).

At tt, c16t1 read 0.2365 % and c15t7 0.2256 %, within a tenth of the
margin there (0.016 %), and t1 0.2332 %. At ff 85 C, where the supply
current and the saturation margin are nearest their limits, c15t7 moved the
nonlinearity by 0.004 %, the supply current by 0.02 uA and the saturation
margin by 0.01 mV against t1.

3.4  Memory bench
-----------------

The memory figure at ss 85 C (limit 0.5 LSB) is given below.

=======  =============  =============  =====
setting  order 0 (LSB)  order 1 (LSB)  CPU s
=======  =============  =============  =====
t1       0.312                         355
t3       0.367                         272
t7       0.334                         216
c15t7    0.328          0.318          405 to 433
c16t7    0.337          0.335          653 to 655
=======  =============  =============  =====

The tightest memory runs (c16t7) read 0.337 and 0.335 LSB. c15t7 lies
0.008 to 0.019 LSB below them, at the edge of a tenth of the margin
(0.016 LSB), and t1 0.024 LSB below. The memory bench runs at c15t7 with
the other two benches. At ff 85 C, where the saturation margin at the ends of
the range is least (3.9 mV), c15t7 moved it by 0.06 mV and the memory figure
by 0.017 LSB. At tt, c15t7 read 0.149 LSB and t1 0.152 LSB.

3.5  Schematic neighbours
-------------------------

A deck whose preceding and load stages were the schematic netlist, with the
stage under test still extracted, took 140 to 175 s at trtol 7 (against 240 to
280 s with three extracted stages). Against t1 it moved the nonlinearity by
-0.079 % at ss 85 C and +0.042 % at ff 85 C, and the supply current at tt by
4.9 uA (a tenth of the margin is 1.1 uA). Two of three memory runs were
void, because the alternating level 0.3 decided 1 and its static level 0.
With only the load stage on
the schematic, the settling error at tt moved from 0.033 to 0.076 %. The
wiring of the neighbouring stages is part of the figures, so the benches
keep three extracted stages.

3.6  Start of the run
---------------------

The supply figure is the largest average supply current over the periods
of the fit levels. With the extraction of the run of section 2, the first
level drew 0.5813 mA at tt and the largest was 0.5890 mA (level 8). With the
fresh extraction of section 4, the first level drew 0.5900 mA with the same
output current, while every other level moved by less than 0.2 uA. The
first period therefore still carries a start-up current whose size depends
on the node order, by 8.7 uA at tt, which is as large as the supply row's
margin at ff 85 C (9 uA). At ff 85 C the first level is not the largest in
either run, so the row's figure did not move.

A second start slot keeps the first fit level out of the start-up. The tt
transfer deck with two start slots was run at c15t7 on both extractions
(two one-off runs, 2026-12-21). The first level drew 0.58096 mA in both,
the supply figures agreed within 9 nA (0.589021 and 0.589012 mA) and the
nonlinearity within 0.0001 % (0.2242 %), where one start slot gave 0.2256
and 0.2276 %. Every schedule now starts with two slots, at about 5 % more
iterations, which takes back the saving of the shorter end slot (section
4). The cost table of section 5 was made before this change.

4  Cuts
=======

The cost of the present benches was cut where a study allowed it, and the
other levers of the plan were measured and left, as listed below.

- The end slot of every schedule is there only for the load stage to track
  the last held output. The run now stops when that window closes, ahead of
  three of the slot's four clock edges. On the same extraction at c15t7 the
  tt transfer run took 32962 iterations in place of 34373 (4.1 % fewer) and
  printed the same figures to the last digit, as did the tt settle run.
  The second start slot of section 3.6 adds one period back.
- Looser options (t3, t7) would save 25 to 45 % of a run, but every one
  moved a row figure by more than a tenth of its margin, and the figures
  need tighter steps, not looser ones (section 3). All three benches run at
  trtol = 7 with chgtol = 1e-15, which takes 3 to 4 % more iterations than
  t1 at the worst corners and narrows the node-order scatter of the
  settling and nonlinearity figures (section 3) without removing it.
- One deck for two benches: the transfer and memory benches share the
  circuit but not the schedule, and merging them would lengthen the deck that
  the two gain faults simulate at every corner. No two benches share both.
- Fewer device instances: the preceding and load stages cannot be replaced
  by the schematic (section 3.5). The tt transfer deck with three schematic
  stages took 141 s with the fingers merged as in the schematic (87
  instances a stage) and 293 s with every finger its own instance (187, as
  after extraction), at the same 40700 iterations (two one-off runs at
  c15t7, 2026-12-21). The cost of a run therefore grows in proportion to the
  instances, and the 96 cascode and source fingers of a stage could be drawn
  as fewer, wider fingers at the cost of a taller device row. Halving them
  would save about a seventh of an extracted run. Section 6 records the
  attempt and why it has not landed.

No limit, corner, level of the gain fit, fault or row was dropped.

5  Budget
=========

The budget of the architecture for the items still to come is set against
the measured cost below, from the `signoff run` of revision d280fa0
(2026-12-21, run on 6 of the 8 cores beside a pinned CI run), whose cost
table is the committed "Cost of the sign-off benches". The later commit that
saves only the vectors read by the control blocks leaves the iterations
unchanged and took 1 % less CPU in a paired tt transfer run. CPU-minutes
are ngspice user time, and 8 cores give 8 CPU-minutes per minute of wall
time.

==========================================  ====================  =====================
item                                        measured              budget
==========================================  ====================  =====================
spec group, 21 runs                         129.8 CPU-min         with the noise and
                                                                  settle200 benches, 80
                                                                  CPU-min (10 min)
faults, 21 runs                             101.9 CPU-min         64 CPU-min (8 min)
spec and faults together, today             231.7 CPU-min         90 CPU-min
noise bench, 7 runs                         not built             its cost when built
settle200 bench, 7 runs                     not built             about 0.7 of settle
chain Monte Carlo at tt, per sample         696 s (a probe of 12  180 s (40 samples in
                                            stages, trtol 7)      15 min on 8 cores)
whole CI on 8 cores                         47.2 min (9c38d69)    50 min
==========================================  ====================  =====================

The CI figure is the clean-clone run of 9c38d69 on 2026-12-20, before this
study. The spec and fault groups are about 2.6 times the 90 CPU-minutes
that leave room for the noise and settle200 benches, and the study closes
the lever of looser options. A run costs device instances times
iterations, and the iterations follow the clock edges, so what is left is
fewer instances per stage (the 96 cascode and source fingers, and the
leaner stage of the noise study). The chain Monte Carlo simulates twelve
stages instead of three, so at the present cost per stage and iteration it
cannot meet 180 s a sample at chgtol = 1e-15. Its levers are the same, and
it must be planned against the cost table of the last run.

6  Lean stage
=============

6.1  Finger width
-----------------

The lean stage draws the cascodes (MCD, MCM), the fold pair (MF, MFC), the
reference pair (MR, MRC) and the steering pair (MRO, MRD) with fewer, wider
fingers at the same total width and length, because every finger is a
transistor of its own after extraction. The aim was at most 110 extracted
transistors a stage against 187.

The kit's lv MOS model is valid for fingers of 0.15 to 10 um (header of the
model parameter file), and the PMOS model is not physical past that. One
PMOS finger of L = 0.5 um at VSG = 0.75 V and VSD = 0.6 V carried the
currents below (operating points at tt, 2026-12-21).

==============  ==========
finger (um)     ID (uA)
==============  ==========
8               92.9
12              137.9
16              177.8
20              186.1
25.6            159.5
32              135.5
==============  ==========

A first layout with fingers of 24 to 25.6 um held 103 transistors, and its
sign-off runs put the fold source 48 to 64 mV below its saturation voltage
at every corner, because the bench's one-finger bias replica set the bias at
a current density that the wide finger does not carry. The layout generator
now refuses a finger wider than 10 um. With every finger at 10 um or less
the eight devices need at least 66 fingers (MCD 8, MCM 12, MF 13, MFC 13, MR
10, MRC 4, MRO 3, MRD 3), and the other 79 transistors of the stage are
single fingers, 18 of them mirror units and dummies. The least is therefore
145 transistors at the present widths, and 110 needs narrower devices or
fewer of them, which is the sizing engine's work. The test of the 110 is a
listed miss.

6.2  Recorded attempts
----------------------

Three lean layouts with fingers of at most 10 um were drawn on 2026-12-21,
all DRC and LVS clean. The first went through the spec group of `signoff
run`, the second through its transfer and settle benches at the seven
corners, and the third through `signoff sim` of the transfer bench at tt, ss
85 C and ss 0 C. In the first two the cascodes keep their places in the NMOS
row, each on a rail segment of its own in fingers of 8 um, short segments
are raised so that their tallest tile reaches the channel, and the rails are
joined by straps, and the second takes the committed layout's order of every
channel track as its priority (section 6.4). The held gate's stubs reach
1.4 um past their track, which
gave 2.37 fF from `nd` and 1.06 fF from `iin` to `g2` against 2.31 and 1.07
fF in the committed layout. The third keeps the NMOS row of the committed
layout and draws only the PMOS devices leaner. The figures at ss 85 C and ss
0 C are given below beside those of the committed layout (own `signoff run`
and `signoff sim` runs of each).

==========================  ===========  ===========  ===========  ==============================
layout                      transistors  nonlin (%)   nonlin (%)   largest residual
                                         ss 85 C      ss 0 C
==========================  ===========  ===========  ===========  ==============================
committed                   187          0.337        0.230        -0.34 % at 0.47 I_FS, ss 85 C
lean, own rail segments     147          1.463        0.260        -1.46 % at 0.41 I_FS, ss 85 C
lean, committed order       147          0.242        0.991        -0.99 % at 0.35 I_FS, ss 0 C
lean PMOS only              171          0.990        0.350        -0.99 % at 0.47 I_FS, ss 85 C
==========================  ===========  ===========  ===========  ==============================

The second attempt with its bench's threshold replica drawn at the cascode
finger width read 0.448 % at ss 0 C, with the same level partly steered.
Every other row of the first attempt was met at the seven corners: gain
1.549 to 1.567, supply 0.584 to 0.593 mA, settling 0.004 to 0.099 %, memory
0.112 to 0.327 LSB, drain match 5.0 to 7.7 mV, least saturation margin 0.8
mV at ff 85 C (3.7 mV in the committed layout), and stress unchanged at 1.55
to 1.62 V (pending).

Each failure is one fit level of the transfer bench, the level next to the
comparator threshold, whose held output lies 0.4 to 1.5 % of I_FS below the
line, as if its reference was partly steered when the load stage sampled it.
The threshold lay between the levels at 0.41 and 0.47 I_FS in the committed
layout, between 0.35 and 0.41 in the second attempt and above 0.47 at ss 85
C in the third. It moves with the layout, because the channel packs its
tracks anew whenever a device row changes width. Capacitors added to single
nets of the committed stage in its ss 85 C transfer deck (own runs) place
the sensitivity on the latch outputs: 3 fF on `outp` moved the threshold to
between 0.35 and 0.41 I_FS, the step that the second attempt took, while 2
fF on `pa1` or `pa2` moved the two levels next to the threshold by at most
0.05 % of I_FS and 9 fF on `iin` by less than 0.01 %. The extracted wiring
gives `outp` 36.8 fF and `outn` 35.1 fF in the committed layout, 39.3 and
36.6 fF in the second attempt and 39.7 and 36.5 fF in the third, whose
threshold moved the other way, so nets besides the latch outputs count as
well. At ss 85 C and ss 0 C the comparator decides 2.2 to 2.3 ns after the
sampling edge on a full-scale step, and on the level next to the threshold
it took so long that the steering was not done by the end of the load
stage's track window. The committed layout is not free of it either: its
levels at 0.41 and 0.47 I_FS read -0.25 and -0.34 % at ss 85 C, and they set
its nonlinearity there. The lean stage therefore waits for the comparator
with its own sampled inputs (architecture, section 2.4), whose threshold
bench measures the settling next to the threshold as a row of its own.

6.3  Cost
---------

The decks of the first attempt took the same iterations as those of the
committed layout (tt transfer 34803 against 35121, memory 36119 against
35882, settle 22359 against 22424) with 15 % fewer circuit equations (3054
against 3606). Their user time per run was 347 to 388 s for transfer, 353 to
438 s for memory and 215 to 246 s for settle, against 354 to 439, 352 to 501
and 255 to 298 s in the cost table of d280fa0, so a run cost about 0.85 to
0.9 times as much. The architecture's budget assumes 0.55. At 147
transistors a stage the cost falls short of that by itself, and the rest of
the budget rests on the noise study's stage.

6.4  Channel order
------------------

The channel router now takes a priority order of nets (`nd`, `iout`, `nm`,
`iin`, `nf` for the stage), which places a net of the order ahead of the
other nets ready for a track without waiting for one that is not ready, so
the order that the stub slots impose still wins where the two disagree. The
slot book no longer lets a lower-row stub share a slot with an upper-row
stub of the shield net, because the shared slot holds the shield's track up,
and a wide net no longer packs beside the quiet net, because its placeholder
tracks would take the shield's track. The committed stage's GDS is the same
to the byte with these rules. The copies of the mirror faults now have `vss`
right above `g2` and `nd` above it, as the design has.
7  Near-threshold samples of the settle bench
=============================================

The settle bench got two near-threshold samples (0.62 and 0.38 I_FS, each
after a decision 0 of the preceding stage) for the row `decision_errors`
("cm_stage: first hand sizing", section 9.1). They take the place of the
second start slot, so the run is one period (8 ns) longer, 132.5 ns against
124.5 ns. A version that kept the length, with the samples in place of both
start slots, lost the decision time of its first sample at tt, because the
decision held at the operating point is not known.

On the extracted committed stage (``signoff sim signoff/stage.toml
settle``, 2026-12-21, with other runs beside it) the bench took the
iterations and elapsed seconds (ngspice's 'rusage all') below, against the
committed deck run at the same time.

========  =====================  =====================
corner    committed deck         with the samples
========  =====================  =====================
tt        22739 it., 302 s       24490 it., 286 s
ss_hot    20548 it., 272 s       22486 it., 293 s
========  =====================  =====================

The iterations grew by 8 and 9 %, and the elapsed time of the seven
corners with the samples was 286 to 332 s a run. The spec group runs the bench at seven
corners and the switch fault again at seven, so at about 20 s a run the
two groups take about 5 CPU-minutes more, and the switch fault's wall
time, set by its slowest corner, about half a minute more. CI was 59.4
minutes in the clean-clone run of 04a2774, within a minute of its limit,
so the near-threshold samples were not given a slot of their own beyond
this one. The clean-clone CI run of 9dd7d7b (2026-12-21, the first with
these samples, nothing else running on the machine) took 44.1 minutes:
the spec group 1098 s and 126.8 CPU-minutes, the faults 1410 s and
100.1 CPU-minutes, and the settle bench 266 to 321 s a run; the cost table
"Cost of the sign-off benches" is written from that run. The 59.4 minutes
of 04a2774 are therefore not this machine's figure for a run alone; what
else ran beside it was not recorded.

8  Nearby bench
===============

The nearby bench ("cm_stage: first hand sizing", section 9.6) runs in the
spec group at the seven corners and in no fault, because the switch fault
reruns only the settle bench. Its run is one transient of 258.5 ns with six
trials, each a period on the low input, a period on the searched input and
a 30 ns track window of the load stage in which no stage switches. On the
extracted committed stage (``signoff sim signoff/stage.toml nearby``,
2026-12-23, two corners at once) it took the CPU seconds below, read from
the line of benches/cpu.py in each run's log.

========  ==========  ===========
corner    CPU (s)     elapsed (s)
========  ==========  ===========
tt        181.4       181.7
ss_cold   189.0       189.3
========  ==========  ===========

At about 185 s a run the spec group would take about 22 CPU-minutes more,
2.7 minutes of wall time on 8 cores. In the clean-clone CI run of 6e0be04
(2026-12-23, 21.8 min, nothing else running) the bench took 108 to 133
CPU-seconds a run against 96 to 105 for the settle bench, and the spec
group 61.9 CPU-minutes ("Cost of the sign-off benches"); every bench ran
about three times faster than in the runs of section 7, which were made on
another day with other runs beside them. The search cannot be shortened
without a coarser switching point: each trial halves the interval, and six
trials leave 0.004 I_FS.
