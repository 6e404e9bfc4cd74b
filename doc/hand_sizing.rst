..  ---------------------------------------------------------------------------
..  hand_sizing.rst   first hand sizing of the pipeline stage
..  ---------------------------------------------------------------------------

======================================
cm_stage: first hand sizing
======================================

1  Design
=========

The first `cm_stage` is sized without the engine, from short ngspice runs of
single devices and of the stage, and is carried through layout and sign-off.
The sizing engine of a later issue replaces it. The stage runs at a full-scale
input current I_FS of 160 uA with a bias of 0.5 I_FS under the signal and a
nominal radix of 1.6. The sizing file is ``design/cm_stage.toml``; the
netlist template renders it to ``views/cm_stage.spice``.

The stages are clocked by two phases, each 3.5 ns high, with 0.5 ns between
them. With complementary phases the held transfer bows and misses the
nonlinearity row.

The stage differs from the first plan in five ways, each found in a run
described below: cascoded fold and reference sources with a gate bias port
`vbp`, the reference steered into the output during track, a static
comparator preamplifier and an SR latch behind buffers, a bootstrap whose
pull-down of `pg` is gated by `mid`, and a MIM hold capacitor on `g2`. The
findings on the changed plan are in "hub-radix stage plan: design review",
section 4.

2  Operating point and supply
=============================

The supply current of one stage is set by the fold source, which supplies
(1 + r) I_B + 0.9 I_FS, and by the reference, (r / 2) I_FS. The table below
gives the budget at I_FS = 160 uA.

=====================  ==========  ============================================
item                   current     source of the figure
=====================  ==========  ============================================
fold source            352 uA      (1 + 1.6) x 80 uA + 0.9 x 160 uA
reference              128 uA      0.8 x 160 uA
comparator preamp      about 6 uA  operating point of MAT
switching of the cell  50 uA       sign-off supply figure less the two above
total                  0.58 mA     sign-off run, extracted, 7 corners
=====================  ==========  ============================================

I_FS was 180 uA and then 175 uA in earlier runs. The extracted layout
switches about 45 uA more than the schematic (wiring on the clock and logic
nets), and 175 uA gave 0.625 mA after extraction at tt. The sampled noise
grows as I_FS falls, and the noise row is searched in a later issue.

3  Mirror
=========

3.1  Units
----------

The mirror units are short because the threshold of sg13_lv_nmos falls with
length, and a high threshold lifts the lowest node of the next stage, which
must hold MCM and MM in saturation. The thresholds below were read from
single-device operating points at VGS = 0.5 V and VDS = 0.4 V.

==========  =========  =========  =========
length      tt 27 C    ff 85 C    ss 0 C
==========  =========  =========  =========
0.13 um     0.458 V    0.373 V    0.523 V
0.3 um      0.331 V    0.240 V    0.400 V
0.5 um      0.286 V    0.199 V    0.352 V
1.0 um      0.242 V    0.158 V    0.303 V
==========  =========  =========  =========

DC runs of the cascoded mirror with the next stage modelled (16 levels, fit
with one slope and an intercept for each decision) gave the largest
nonlinearity at ff 85 C. With units of 2 um / 0.5 um it was 0.69 % at the
best `vbc`, and with units of 2 um / 0.13 um and cascode units of
4 um / 0.5 um it was 0.13 %. The units are 2 um / 0.13 um, six for MD and
ten for MM. The ratio of 10 to 6 (1.667) gives a measured slope near 1.58
after extraction, because the hold pedestal and the output conductance at
the input node take about 5 %.

3.2  Cascodes and `vbc`
----------------------

The cascode units are 12 um / 0.3 um, drawn as three fingers of 4 um, one
unit over each mirror unit. The NMOS cascode bias must keep MD and MM at
equal drain voltage and both above their saturation voltage (the model's
`vdss`) at the lowest and the highest input, while MCD stays in saturation
at the lowest `g1`. The input range sets the budget: `g1` less the
saturation voltages of MD and MCD leaves about 40 mV for both margins at
ff 85 C and over 150 mV at ss 0 C. A diode-connected 0.5 um / 0.13 um device
at 12 uA, which follows the short-device threshold over the corners, sets
`vbc`. The benches copy this and every other replica node onto its bias line
through an ideal buffer, and their figures hold only with lines held that
stiff. A line fed by its replica alone is kicked at every clock edge, and the
stage then misses the settling and nonlinearity rows.

The table below gives the least margin VDS - VDSAT of the mirror units and
of MCD, from own runs of the rendered benches on the schematic netlist with
typical capacitors (`hubradix.kit.run_ngspice`, 2026-12-20). "before" is the
first hand sizing (cascode units 4 um / 0.3 um, `vbc` from 14 uA) over the
16 transfer levels, "after" the present one over those and the static and
alternating levels of the memory bench, which reach 0 and 1 of I_FS.

=========  ================  ================  ================  ================
corner     MD before (mV)    MCD before (mV)   MD after (mV)     MCD after (mV)
=========  ================  ================  ================  ================
tt         -14               172               40                139
ss_hot     -15               161               48                124
ss_cold    7                 250               58                220
ff_hot     -45               62                17                23
ff_cold    -19               151               31                121
sf         -6                197               48                165
fs         -21               148               33                116
=========  ================  ================  ================  ================

The mirror units were below their saturation voltage at six corners, where
a few mV between the MD and MM drains become a large current error. The
wider cascode lowers its gate-source voltage and its saturation voltage,
which moves the MD drain up at the same `vbc`.

The sizing is meant to keep 50 mV of design margin above the saturation
voltage, and it does not at ff 85 C. After extraction the memory bench
gives MCD 3.9 mV at 0 I_FS and MD 20.1 mV at 1 I_FS there, with MMP at
9.4 mV and MM at 17.5 mV, and MRC keeps 23.4 mV at ss 85 C (the sign-off
run named in section 8.1). `vbc` only moves the margin between MD and MCD,
so the 50 mV needs a lower current density or a lower saturation voltage
in the diode column, which is left to the sizing engine, where it is a
constraint. The own rows hold every device at 0 mV.

4  Fold and reference sources
=============================

Without cascodes the fold source (128 um / 0.5 um) had an output resistance
of 12 to 37 kOhm at the drain voltages that `g1` reaches, and a transient
run gave slopes of 1.53 and 1.46 in the two decision halves. Cascoded by a
device of 128 um / 0.2 um, DC runs gave 200 to 300 kOhm up to a drain
voltage of 0.7 V at every corner.

The reference source MR is 96 um / 0.5 um and its cascode MRC 32 um /
0.2 um. The reference reaches the output through the steering switch MRO
(24 um / 0.13 um, six fingers, the same as the dump switch MRD). At ss 85 C
the sum of the two saturation voltages is about 0.36 V, and the next-stage
node sits at up to 0.64 V, so the reference path has little room. With the
first sizing (MRO 8 um, MRC 96 um) MRO took 0.17 V and MRC ran 115 mV below
its saturation voltage at ss 85 C. The wider MRO takes about 50 mV, and the
narrower MRC takes more of the drop from MR. The PMOS cascode bias `vbp`
comes from a 1 um / 0.5 um diode at 17 uA (20 uA before), which balances
MRC against the fold source MF at ss 85 C and ss 0 C.

The supply rails carry about 0.5 mA. With the supply label on a 0.2 um
channel track and a bare Metal1 rail, the fold sources sat 12.6 mV below
`vdd` in an operating point of the extracted stage and delivered about
50 uA less. The rails are now strapped with Metal2 and Metal3 and the supply
ports are labelled on them; the drop fell to 0.2 mV and the current to
within 1.2 % of the schematic.

5  Switch, hold capacitor and bootstrap
=======================================

The switch MS is 2 um / 0.13 um with a 1 um dummy MSD, driven by the hold
signal once MS has opened. The hold capacitor CH is a cap_cmim of
8 um x 8 um (about 96 fF). Together with the mirror gates and wiring the
held gate carries about 130 fF, and the settling runs leave margin at every
corner (section 7). A larger CH lowers the sampled noise and the hold
feedthrough but was not taken, because 150 fF would move the settling error
at ss 85 C close to its limit.

The bootstrap capacitor CB is a cap_cmim of 11.5 um x 11.5 um. In the
extracted stage the boosted gate reaches `g1` + 0.9 V at tt. MBT, MBK and
the `mid` pull-up were strengthened after extracted runs in which the top
plate was drained through MBD at every track start, because `mid` rose
0.5 ns late. MBK now takes its gate from `mid`.

6  Comparator
=============

The preamplifier has an input pair of 2 um / 0.5 um on `g1` and `vth`, a
tail of 1 um / 1 um on `vbc`, diode loads of 8 um / 0.5 um and
cross-coupled loads of 4 um / 0.5 um. Loads of 1 um gave a common mode of
0.38 V at ss 0 C, and the latch then took 1.5 ns to decide; cross-coupled
loads of 6 um gave a hysteresis of over 0.1 I_FS.

The switching point depends on what drives `iin`. The figures hold with a
preceding `cm_stage` as the driver. Driven by a current source with a
capacitance on `iin`, the stage switched higher, beyond the redundancy at
ff 85 C. In a clocked chain the switching point also moves with the previous
decision, by most of the redundancy at ff 85 C.

The kit gives the threshold of an lv NMOS a mismatch of 3.9 mV divided by
the square root of its area in um2, and near mid-scale 1 mV on `g1` is
0.011 I_FS. This gives 0.034 I_FS at one sigma for MD (six units of
2 um / 0.13 um against a perfect replica), 0.061 I_FS for the preamplifier
pair and 0.084 I_FS for the one-unit `vth` replica, close to the 0.036,
0.058 and 0.073 to 0.093 I_FS of the mismatch run in "hub-radix
architecture", section 2.4. For every one of 40 samples to fall inside the
redundancy of 0.0625 I_FS the total must be 0.025 I_FS at one sigma or
less, and MD alone already exceeds it. The
threshold row therefore needs about four times the MD area (with its
capacitance on `g1`), or a threshold that does not compare the diode's
gate voltage with that of another device, which is a change of the plan.

The StrongARM latch fires about 0.5 ns after the sampling edge, when `g1`
has recovered from the charge of MS and MBI. The reference steering is taken
from the latch output through one inverter and a NAND, not from the SR
latch. Its settling time after the edge at every corner is the `st` column
of the table in section 9.4. The SR latch drives `dout` only.

The settle bench prints the decision time `decision_ns`: from the falling
`phi` of the stage under test at half its swing to `dout` at 90 % of its
rail-to-rail swing, the largest over the four samples whose decision
differs from the one before (the steps and final samples). The table below
gives it for the committed stage after extraction, from
``signoff sim signoff/stage.toml settle`` at the seven corners on
2026-12-20, against the 0.45 ns of the architecture. It is three to five
times too slow at every corner, so the row is not entered yet.

=========  ============
corner     decision
=========  ============
tt         1.647 ns
ss_hot     2.180 ns
ss_cold    2.190 ns
ff_hot     1.315 ns
ff_cold    1.258 ns
sf         1.661 ns
fs         1.641 ns
=========  ============

The tt figure was checked once against a second reading of the same deck,
from `phi1` and `dout` written by ``wrdata`` around the final down step
(1.647 ns both ways). The case ``tests/cases/settle_tt_dout.dat`` was made
again with the near-threshold samples of section 9.1 (2026-12-21): 1.647 ns
to `dout` and 1.363 ns to `st` both ways.

7  Nonlinearity after extraction
===============================

The first sign-off met the nonlinearity row on the schematic (0.22 to
0.31 %) but not after RC extraction (0.577 % at ff 85 C, 0.406 % at
ff 0 C). The cause was found by rerunning the tt transfer deck of that
sign-off run with the resistances of chosen nets set to 0.1 Ohm in the
RC-extracted netlist, one set of nets at a time. The fit was split into the
slopes of its two decision halves, because a difference between them shows
up in the common-slope fit as a tilt of the residuals in each half.

=========================  ======  ============  ============  ============
nets without resistance    gain    nonlin (%)    slope, b = 0  slope, b = 1
=========================  ======  ============  ============  ============
none (RC netlist)          1.5836  0.366         1.5998        1.5765
all                        1.5939  0.190         1.5947        1.5936
nd, nm                     1.5971  0.255         1.6074        1.5925
nm                         1.6193  0.113         1.6200        1.6190
vss                        1.5793  0.274         1.5871        1.5759
vss, nd, nm                1.5925  0.172         1.5937        1.5919
iin                        1.5818  0.366         1.5982        1.5745
g2                         1.5832  0.356         1.5989        1.5762
vbc                        1.5837  0.366         1.6000        1.5765
nf, iout                   1.5867  0.351         1.6023        1.5797
vdd                        1.5840  0.353         1.6003        1.5767
=========================  ======  ============  ============  ============

The `iin` wiring between the diode gate and the switch carries the fold
current but moved nothing, so no Kelvin tap was drawn there. Three causes
were found and fixed.

* Each cascode had one stub, so the via pair of MCD carried the whole diode
  current and that of MCM ten units. Solving the extracted resistor network
  gave the MD drains 4.6 mV and the MM drains 7.3 mV below their cascode
  sources at mid-scale, a difference that grows with the current. Nets that
  carry the stage current now have one stub for every two fingers, and the
  drops are 1.2 and 2.0 mV.
* The reference is dumped into `vss` through MRD in a decision-0 hold. The
  dump reached the rail through the `vss` channel track and the only feed
  at the right end of the row, past the landing of the hold capacitor. The
  network gave 2.95 mV on the capacitor's bottom plate and 0.03 mV at the MM
  sources, so the held gate moved with the decision, and gm times a fixed
  offset tilted the slope of the decision-0 half. A feed now follows every
  group of the NMOS row, and the plate moves by 0.42 mV.
* The mirror units ran below their saturation voltage at six corners and
  MRC by up to 123 mV at ss 85 C (sections 3.2 and 4), where a few mV
  between the drains become a large current error. The transfer and memory
  benches now report VDS - VDSAT of every signal-path device from the
  model's `vdss` as an own row at 0 mV.

7.1  Held gate and the next input
--------------------------------

During its hold a stage's input node moves to the next sample, which the
preceding stage delivers while it tracks, with the reference steered in.
Any capacitance from `iin` to `g2` then moves the held gate, and the held
output depends on the next input. The memory bench sees it wherever an
alternating sample and its static reference are followed by different
inputs. With the mirror in saturation the held output follows `g2` more
steeply than in the first sizing, and the memory figure rose to 1.9 to
2.75 LSB after extraction.

An AC run of the extracted stage in hold (`g2` held at 0.6 V through
1 GOhm, 1 uA at 10 MHz into `iin`) gave a ratio of `g2` to `iin` of 0.74 %.
It fell to 0.017 % with only the extracted capacitances between `g2` and
`iin` removed, so the wiring coupling (1.18 fF) is the whole path. Magic
runs on copies of the flattened layout with single shapes cut out placed it:
0.36 fF where the diode gate stubs cross under the `g2` track, 0.38 fF at
the switch's source stub, 0.16 fF where the riser to the hold capacitor's
top plate crossed the `iin` track, and the rest spread along the switch
group. Both net ends are inherent to an interdigitated mirror and a
channel router, so most of the coupling stays. The riser no longer
crosses the `iin` track, because the last capacitor now takes its island
right of its plate.

The rest is cancelled. The diode drain `nd` moves by -0.44 to -0.48 times
`g1` over the input range at every corner (static memory levels of the last
extracted run), so about 2.3 fF from `nd` to `g2` cancels the `iin` coupling.
The held gate's stubs sit beside diode drain stubs and never beside diode
gate stubs, and the six of them that face a diode drain run on 0.52 um past
their track (`NEUTRAL_REACH`). The extracted couplings to `g2` are 1.07 fF
from `iin` and 2.31 fF from `nd`. Because the ratio holds only over the
input range, an input outside it, such as the 1.8 I_FS that the memory
bench's end slot drives while the preceding stage tracks, is cancelled less
well. The track right above `g2` is held by `vss`.

7.2  Decision and the preceding stage's track
---------------------------------------------

The latch clock rises about 0.6 ns after the sampling edge at ss 0 C, after
the preceding stage has re-entered track with its reference steered in, so
the latch sees `g1` moving towards the next input, and near the threshold it
stayed undecided for 2 to 3 ns. In one extracted run of the present layout
with the stubs run on to the `nd` track (2.97 fF from `nd` to `g2`), the
transfer level at 0.41 I_FS then had its reference partly steered at the
held sample and the nonlinearity read 9.5 % at ss 0 C, while the same level
decided cleanly in the run before. A latch clock two inverters after `phib`
(about 0.25 ns) was tried and not taken: the channel charge of MS and MBI
pulls `g1` down by about 25 mV when the switch opens, the preamplifier
outputs recover slowly from the latch kickback, and at ff 85 C after
extraction an alternating level of 0.3 I_FS that followed a static 1.0
decided 1. Weaker cross-coupled preamplifier loads made it worse (static
0.3 I_FS decided 1). The decision timing is left to the comparator
repairs, which hold it against an own row.

7.3  Saturation margins after extraction
---------------------------------------

The extracted netlist renumbers its devices, so the benches cannot read
`@m...[vdss]` of the stage's own devices. Each bench holds one replica of a
finger of every signal-path device (MD, MCD, MF, MFC, MR, MRC of the stage
under test, MM and MCM of it, MMP and MCMP of the preceding stage). Voltage
sources copy the gate, drain and bulk voltages of the device's labelled
nets, relative to its source, onto the replica during the transient, and
the bench reads the replica's `vdss` and drain voltage at the same instants
as the level currents: the input-side devices at the end of track, the
output-side devices in hold. This replaces the `alter` and `op` per level
that the issue suggested, with the same bias at the replica and no extra
operating points. A netlist test compares the replica's `vdss` with the
device's own `vdss` in a small deck of one NMOS and one PMOS with raised
sources (within 0.2 %).

The replicas were timed after they were written: the tt transfer deck of the
extracted stage with and without them, two runs of each in turn on one
thread (2026-12-20, 8-core machine, other simulations alongside), took a
median of 386 and 396 CPU-seconds, a ratio of 0.96 to 1.00 pair by pair,
and 12 MiB more memory. The cost is within the run-to-run spread.

8  Results
==========

The table below gives the figures of the transfer, settle and memory
benches on the schematic netlist, from ``signoff sim`` runs of each bench
with ``--schematic`` at every corner (`reltol` 1e-4, the default `trtol`
that the benches used before they set trtol=1, bench bias buffered from its
replicas, run on 2026-12-20).

========  ======  ===========  =========  ===========  ============  ==========
corner    gain    nonlin (%)   idd (mA)   settle (%)   memory (LSB)  stress (V)
========  ======  ===========  =========  ===========  ============  ==========
tt        1.548   0.248        0.531      0.036        0.079         1.515
ss_hot    1.552   0.223        0.528      0.063        0.096         1.515
ss_cold   1.548   0.310        0.531      0.032        0.100         1.528
ff_hot    1.549   0.242        0.535      0.058        0.078         1.495
ff_cold   1.550   0.242        0.535      0.050        0.113         1.510
sf        1.550   0.264        0.532      0.092        0.084         1.516
fs        1.549   0.246        0.531      0.141        0.056         1.516
========  ======  ===========  =========  ===========  ============  ==========

The largest terminal-pair voltage on the schematic is `dly1` against the
supply: when `phi` rises, `phib` and the hold signal fall together and
couple `dly1` to about -0.31 V while its weak pull-down turns off. The
next ones are the NAND stack node `ln3` against `st` (1.39 to 1.45 V) and
the SR latch stack nodes (1.35 to 1.44 V). One attempt at the first was run
and not taken: a 2 um / 0.5 um NMOS gate capacitor on `dly1` lowered the
pair from 1.521 to 1.470 V (schematic, tt, trtol=1), while `st` against
`ln3` stayed at 1.434 V, so the row would still fail by about 0.1 V on three
other nodes.

A second attempt was run on a variant that is not in the design, on the
schematic and once after extraction (settle bench, 2026-12-20). Each pair
has its own cause, read from the waveforms at tt.

* `dly1`: MHP2 is on while its source `nh` and drain `hold` fall together,
  so its whole channel capacitance pulls `dly1` down while the only device
  that holds it (DN, gated by `phib`) turns off.
* `ln3`: the NAND stack node floats when `rn` is low and takes the channel
  charge of MLN3B as `phib` falls (-0.23 V).
* `lp1` and `lp2`: the series PMOS of the SR latch leave their stack nodes
  floating, and the fast edges of `rn` and `sn` kick them to 1.37 to
  1.41 V.
* `pg` against `top`: at hold entry MBT is still on while `gb` discharges,
  so the top plate drains to 0.83 V and pulls the bottom plate and `pg` to
  -0.26 and -0.30 V before MBU turns MBT off.

The variant had MHN2 of 0.5 um and MHP1 and MHP2 of 1 um, an SR latch
without the series PMOS (ratioed, 0.5 um / 0.3 um pull-ups, 0.5 um set and
reset devices), a 0.5 um NMOS from `ln3` to ground gated by `st`, and MBU
of 3 um. On the schematic it gave 1.323 to 1.340 V at the seven corners,
with `dly1` against the supply the largest pair at all of them. After
extraction at tt (DRC and LVS clean) the pair was 1.583 V again: the
wiring couples `dly1` to `hold` (6.6 fF), `phib` (5.7 fF), `clkc`
(4.8 fF) and `nh` (1.9 fF), more than its gate load. In the same run the
comparator resolved about 1 ns after the sampling edge at one step, while
the preceding stage had re-entered track, and at the down step the stage
under test decided 1 where the schematic decides 0 (finding P1 of the
design review). The variant was not taken.
The row needs `dly1` held by a strong driver or shielded from the clock
wires, and the decision moved inside the non-overlap, in one change.

A third attempt changed the clock, comparator and latch together and was
carried through layout and extraction (DRC and LVS clean) in four
versions, each run with the settle bench at the seven corners
(``signoff sim``, 2026-12-20). It is not in the design. The changes were
the following.

* The latch clock `clkc` is an inverter on `phi` itself (1.5 um NMOS,
  8 um PMOS), so that the latch fires on the sampling edge and the
  preamplifier's pole, rather than a delay, keeps the charge kick of MS and
  MBI out of the decision. `dly1` drives the hold NOR only, through a chain
  of three inverters that holds each node at every edge.
* The StrongARM latch was widened (tail 12 um, input pair 6 um / 0.18 um,
  cross-coupled pair 8 um NMOS and 6 um PMOS, reset devices 1 um).
* The SR latch became a ratioed latch without stacked devices: a falling
  latch output pulls its side up through one PMOS and the other side down
  through an inverter and one NMOS, against weak cross-coupled inverters,
  with `dout` as the latch node.
* MBU is 3 um.

On the schematic the decision time was 0.18 to 0.31 ns over the corners.
After extraction it was 0.33 to 0.84 ns, and the figures of the four
versions were as below.

* With the comparator and latch devices moved next to each other, the
  channel tracks came out in another order: `nm` moved next to the vss
  shield and `nd` next to `iin`, the coupling of `g2` to `nm` rose from
  7.9 to 25 fF and that of `iin` to `nd` from 23 to 75 fF, and the settling
  row failed with 0.57 to 0.78 %. The later versions gave the builder the
  order of these analog tracks (`g2`, vss, `nd`, `nm`, `iin`, `nf`) as
  constraints, which restored the order of the committed layout. On the
  committed stage the constraints left the GDS the same to the byte, but
  they made the layout of the mirror_wide fault (wider mirror units)
  unbuildable, a cycle against the order that the stub slots impose, so
  they were taken out again. The channel order needed a way to give way to
  the slot order before it could be kept. The router now takes it as a
  priority that gives way ("hub-radix sign-off cost and simulator
  tolerances", section 6.4), with the committed GDS unchanged.
* With the reference steered from the latch through track as well
  (following the last decision), the preceding stage's output node fell to
  0.24 V while that stage tracked after a decision 0, its mirror left
  saturation, and the output step at its next decision kicked its held
  gate: the settling figure was 5.3 to 15.4 %. The reference must stay at
  the output in track, as the committed design has it.
* With the steering of the committed design (`st` = nand(`phib`, `rn`),
  `phib` at the output end of the stack) the settling error was 0.022 to
  0.168 %, the decision time 0.478 (sf), 0.482 (tt), 0.486 (fs), 0.634
  (ss 85 C), 0.739 (ss 0 C), 0.355 (ff 85 C) and 0.360 ns (ff 0 C), and the
  stress 1.420 to 1.456 V. The largest pairs were the ratioed latch node
  `dout` against ground (1.42 to 1.44 V, kicked past the supply while only
  the 0.5 um keeper holds it), the delay-chain nodes (1.36 to 1.39 V) and
  `st` against `ln3` (1.37 to 1.39 V). The transfer bench of this version
  at tt and ff 85 C (``signoff sim``, extracted) gave a gain of 1.573 and
  1.583, nonlinearity of 0.165 and 0.287 %, drain differences up to
  6.5 mV and saturation margins of at least 11.9 mV, but a supply current
  of 0.614 and 0.613 mA, over the 0.6 mA row: the wider latch and its
  faster clock switch about 24 uA more than the committed stage.
* A fourth version added a second `phi` inverter at the far end for the
  bootstrap, moved the delay chain and the hold NOR there (2 um and 4 um
  devices of 0.3 um), made the latch keepers 1 um and tied the NAND stack
  node to `st` in track through a 1 um PMOS. It was worse on every count:
  stress 1.61 to 1.72 V (the stack node pushed above the supply through
  the new PMOS), decision time 0.37 to 0.84 ns, settling 0.276 % at
  ss 0 C, and supply 0.617 and 0.626 mA at tt and ff 85 C.

Every small device is drawn as a tile whose gate and drain wiring couple
several femtofarads (about 7 fF from input to output of a 1 um inverter
after extraction), so a node driven by a small device follows every fast
edge of its input or its neighbours by 0.1 to 0.2 V. The row therefore
needs every logic node of the stage driven by devices that hold it against
that coupling, and a latch whose nodes are never held by keepers alone
across an edge, while the slow corners still need about a third less
delay from the comparator and latch. At ss 0 C the StrongARM latch took
0.26 to 0.36 ns from its clock to half swing and as long again to 10 %,
because its input pair sits on the preamplifier's common mode of about
0.6 V with little overdrive. A faster latch needs more current in the
preamplifier or in the latch itself, and the supply row leaves 9 uA at
ff 85 C, so the decision time, the supply and the fold current, which
takes 352 uA of the 0.58 mA, have to be traded in one sizing.

An earlier version of the benches decoupled each bias line with 1 nF. At
the schematic tt corner ngspice found no operating point by gmin or source
stepping and fell back to its transient operating point, which ended with
the lines 30 to 140 mV from their DC values; the 1 nF held them there for
the whole run, the preceding stage decided 1 at both of its input levels,
and the settle bench reported 0.87 %. The lines are now copied from the
replica nodes by ideal buffers, and every bench checks that no line moves
by more than 1 mV over the run.

8.1  After extraction
--------------------

The tables below give the figures after RC extraction, from
``signoff run signoff/stage.toml --only drc,lvs,pex,spec`` on 2026-12-20
with the capacitor and resistor corners of the locked limits file: first
of the commit where this repair started ("Locked stage limits copied
again"), then of the repaired stage as it is committed. The clean-clone CI
run of that commit at the start printed the same rows with small
differences (nonlinearity 0.594 % and memory 0.519 LSB at ff 85 C), because
the extracted netlist comes out in another node order on another machine.

At the start of the repair:

========  ======  ===========  =========  ===========  ============  ==========
corner    gain    nonlin (%)   idd (mA)   settle (%)   memory (LSB)  stress (V)
========  ======  ===========  =========  ===========  ============  ==========
tt        1.584   0.351        0.584      0.013        0.309         1.607
ss_hot    1.578   0.364        0.580      0.050        0.282         1.612
ss_cold   1.585   0.261        0.583      0.055        0.202         1.631
ff_hot    1.577   0.595        0.585      0.056        0.495         1.570
ff_cold   1.588   0.430        0.587      0.032        0.417         1.590
sf        1.587   0.323        0.584      0.023        0.268         1.595
fs        1.581   0.376        0.583      0.013        0.315         1.614
========  ======  ===========  =========  ===========  ============  ==========

After the repair (saturation margin and drain difference over the fit
levels of the transfer bench, then over 0 to 1 of I_FS of the memory
bench):

========  ======  ========  ======  ========  ======  ==========  ==========  ======
corner    gain    nonlin    idd     settle    memory  sat (mV)    drain (mV)  stress
                  (%)       (mA)    (%)       (LSB)                           (V)
========  ======  ========  ======  ========  ======  ==========  ==========  ======
tt        1.568   0.233     0.589   0.033     0.152   39.6, 37.2  5.6, 6.3    1.604
ss_hot    1.564   0.337     0.583   0.063     0.312   23.4, 39.2  6.6, 7.4    1.610
ss_cold   1.566   0.223     0.583   0.054     0.174   56.3, 56.1  5.1, 5.6    1.630
ff_hot    1.577   0.207     0.591   0.045     0.162   12.1, 3.9   6.8, 7.8    1.564
ff_cold   1.578   0.174     0.588   0.082     0.123   29.5, 27.2  5.1, 5.6    1.585
sf        1.571   0.197     0.585   0.071     0.174   48.0, 45.6  5.6, 6.3    1.590
fs        1.570   0.166     0.586   0.085     0.155   32.6, 30.1  5.5, 6.2    1.613
========  ======  ========  ======  ========  ======  ==========  ==========  ======

The least margins are those of MMP (tt, ff 0 C, sf, fs), MRC (ss 85 C),
MF (ss 0 C) and MMP and MCD (ff 85 C). The supply current rose by 1 to
6 uA with the retuned cascode replicas (ff 85 C 0.591 mA, 9 uA from the
row's limit). The settling error rose at every corner but ff 85 C and
ss 0 C, to at most 0.085 % at fs, below half its limit. The tolerance study
of "hub-radix sign-off cost and simulator tolerances" (section 3.2) later
found the cause in the simulator: at trtol=1 with the default chgtol the
figure moves with the node order of the extraction (0.085 and 0.053 % at
fs), and with chgtol = 1e-15 both orders give 0.033 % there. The gain fell by 0.01 to 0.02 and lies 0.022 to 0.036 below the
internal window of 1.60 to 1.70 (design review, row R6), which this repair
did not address.

8.2  Mismatch at tt
-------------------

``signoff sim signoff/stage.toml transfer --corner tt --samples 8`` on the
extracted stage of the same commit (2026-12-20) printed figures for all 8
samples.

========  ======  ===========  =========  ==========  ==========
sample    gain    nonlin (%)   idd (mA)   drain (mV)  sat (mV)
========  ======  ===========  =========  ==========  ==========
1         1.597   0.175        0.604      4.9         44.9
2         1.545   0.118        0.590      7.9         38.5
3         1.541   0.221        0.586      8.2         50.3
4         1.593   0.183        0.582      7.8         13.1
5         1.625   0.303        0.585      5.7         33.7
6         1.641   0.312        0.584      4.1         47.4
7         1.627   0.528        0.584      4.8         20.7
8         1.552   0.440        0.582      9.4         41.7
========  ======  ===========  =========  ==========  ==========

Before the repair the same run gave 0.129 to 0.581 % on the 6 samples
that printed figures, 3 of them over 0.4 %. Now 2 of 8 are over 0.4 %, and
they fail in two ways. In an own common-slope fit of the bench data, the
residuals of sample 7 form a bow over the whole range (+0.53 % and +0.45 % at the ends, -0.25 % in the middle, the slopes of
its two halves 1.644 and 1.611), which is what a threshold difference
between MD and MM does to a square-law mirror at a small overdrive; the
mirror area or its overdrive must grow for it, which the sizing engine and
the chain's 40-sample DNL will weigh. Sample 8 has its two levels just
above the decision threshold 0.36 and 0.44 % high and the rest within
0.17 %, which points at the decision timing of finding P1 (design review,
section 6). Sample 1 draws 0.604 mA, over the supply row's 0.6 mA, which is
judged at the corners only. The nonlinearity row is judged at the corners;
these samples are listed as misses.

The figures after
extraction are those of the last ``signoff run``, which CI prints, and are
listed with each open row in ``signoff/pending``.

9  Near-threshold decisions and the comparator with its own samples
====================================================================

9.1  Near-threshold decisions before the changes of section 9.4
----------------------------------------------------------------

The settle bench now starts with two near-threshold samples, 0.62 and
0.38 I_FS, each reached after a decision 0 of the preceding stage, so that
the preceding stage's reference returns into the input node when it
re-enters track, 0.5 ns after the sampling edge; each follows a decision of
the other kind, so that `dout` moves. They take the place of the second
start slot, so the run is one period (8 ns) longer. A version that put them
in place of both start slots failed at tt: the decision held at the
operating point follows whatever the held gates settle to there (`g1` at
0.66 V, decision 1 at tt), so the first sample's `dout` did not move. The
row
`decision_errors` (at most 0) counts the samples whose held `dout` gives
the other decision. For every step the bench prints the time from the
falling `phi` at half swing to `dout` at 90 % of its swing
(`dout_ns_KIND`, the largest as `decision_ns`) and, for every decision 0,
to the steering node `st` at half swing (`steer_ns_KIND`, the largest as
`steer_ns`). A wrong decision leaves `dout` and `st` still, so those
measures are preset to 0 and listed in the bench's ``may_fail``, and the
post script counts the decision instead of voiding the run.

``signoff sim signoff/stage.toml settle`` on the extracted committed stage
(2026-12-21) gave the figures below. The input of 0.38 I_FS decided 1 at
every corner: the comparator compares `g1` itself and resolves 1.0 to
1.8 ns after the edge, after the returning reference has lifted `g1`
(finding P1 of the design review). The row is open.

========  ===========  ===============  ==========  ==========  ==========
corner    settle (%)   decision errors  dout (ns)   st (ns)     stress (V)
========  ===========  ===============  ==========  ==========  ==========
tt        0.028        1                1.646       1.363       1.604
ss_hot    0.063        1                2.181       1.812       1.610
ss_cold   0.068        1                2.189       1.826       1.630
ff_hot    0.073        1                1.315       1.102       1.564
ff_cold   0.050        1                1.259       1.047       1.585
sf        0.053        1                1.661       1.397       1.589
fs        0.042        1                1.640       1.340       1.613
========  ===========  ===============  ==========  ==========  ==========

The settling figures differ from those of section 8.1 (0.012 to 0.085 %)
because the steps now follow the near-threshold samples instead of a start
slot; all lie below half the row's limit. The run of the tt corner took
286 s by ngspice's own count (24490 iterations, 5599 accepted time points);
the cost table of "hub-radix sign-off cost and simulator tolerances" gives the
committed bench's figures.

9.2  Comparator with its own samples (not taken)
------------------------------------------------

The plan's comparator ("hub-radix architecture", section 2.4) was drawn on
2026-12-21 and carried through layout and extraction, DRC and LVS clean. It
is not in the design. Two NMOS switches MKG and MKT of 0.3 um / 0.13 um,
gated by the boosted gate `gb`, connected `g1` and `vth` to the hold nodes
`gc` and `tc`, each with an NMOS gate capacitor of 1 um / 0.5 um; the
preamplifier kept its 2 um / 0.5 um pair and 1 um / 1 um tail and got diode
loads only (2 um / 0.5 um, no cross-coupled pair); the latch and its clock
were unchanged. The benches set `gc` and `tc` to 0.6 V at the operating
point, because the hold nodes have no DC path; without it the first
period lifted the preamplifier outputs to 1.77 V at ss 0 C.

The preamplifier was sized in an own DC and AC probe at tt (`vbc` replica,
latch inputs as load), in which the tail carries 17 uA. The rows marked
"diodes" kept the smallest cross-coupled pair (0.15 um / 0.5 um) beside the
diode loads; the first row has none.

==========================  =====  ===============
loads (um / um)             gain   time constant
==========================  =====  ===============
8 / 0.5 diodes only         0.91   280 ps
8 / 0.5 and 4 / 0.5 cross   2.27   1193 ps
2 / 0.5 diodes              1.72   283 ps
1 / 0.5 diodes              2.52   337 ps
0.5 / 0.5 diodes            4.03   467 ps
1 / 0.5, latch pair 1/0.3   2.52   197 ps
==========================  =====  ===============

Gain times bandwidth is 1.0 to 1.4 GHz on this tail current with the
latch's 2 um / 0.5 um pair as load, and 2.0 GHz with a 1 um / 0.3 um pair.
A gain of 2.3, which keeps the latch's share of the threshold spread where
it is ("hub-radix architecture", section 2.4), then needs a time constant
of about 0.3 ns (0.18 ns with the smaller latch pair), and four time
constants 1.2 ns (0.7 ns). With loads of 1 um the preamplifier's output common
mode fell to 0.55 V and the latch took about 0.65 ns from its clock to
`st`, so 2 um loads were drawn, with the latch clock as before (0.08 ns
after the switches open at tt on the schematic): the four time constants of
the plan were not met (design review, row D3).

On the schematic (an earlier form of the settle bench, with the
near-threshold samples at its end, at tt, ss 85 C, ss 0 C and ff 85 C) the
stage met every row tried: settling 0.029,
0.003, 0.024 and 0.058 %, no wrong decision, `dout` 0.81, 1.06, 1.22 and
0.61 ns, stress 1.52, 1.52, 1.53 and 1.50 V. The committed comparator on
the schematic settle bench without those samples took 0.53, 0.68, 0.68 and
0.44 ns to `dout`.

After extraction the boosted gate coupled 2.51 fF into `gc` and 1.37 fF
into `tc`. In the settle deck at tt the sampling edge pulled `gc` from
0.570 to 0.364 V and `tc` from 0.582 to 0.418 V, 43 mV apart, which is
0.47 I_FS; the preamplifier's current fell with the common mode (its
outputs rose by about 60 mV), and the latch took about 1.4 ns from its
clock to `st`. The spec group
(``signoff run --only drc,lvs,pex,spec``, stopped before its end) gave a
gain of 1.568 to 1.592 and a supply of 0.584 to 0.595 mA, but a
nonlinearity of 0.552 % at ss 85 C, no figures at ss 0 C (a fit level at
0.41 I_FS still moving at the end of track), memory figures of 0.455 LSB at
tt and 0.912 LSB at ss 85 C, and largest decision times of 1.6 and 1.8 ns
at the ff corners. With the switches and capacitors moved beside MS and `gc`,
`tc` routed as a pair, the extraction gave 3.02 fF from `gb` to `gc`,
1.34 fF to `tc`, 2.53 fF from the top plate to `tc` and 1.33 fF from
`hold` to `gc`; that version was not simulated. The single routing channel
cannot give the two hold nodes equal coupling, so the front end needs its
own mirror-symmetric drawing, with `vss` around both hold nodes and `gb`
entering on the axis (design review, row D1). At 50 fF a hold node moves
29 mV per femtofarad of coupling to `gb`, so the two couplings must agree
within about 0.03 fF for an offset of 1 mV (0.011 I_FS).

9.3  Stress: driven stack nodes (not taken)
-------------------------------------------

Every stack node of the logic was given a driver: the PMOS pair of the
hold NOR was turned round (the `phi` device at the output) with an NMOS
driving `nh` as the inverse of `dly1`; the NAND of `st` got its `phib`
device at the output and its stack node `ln3` driven as the inverse of
`rn` by a PMOS beside MLN3A; the SR latch got NMOS devices of 0.5 um that
pull `lp1` and `lp2` low with the upper PMOS off, and series PMOS of 1 um.
On the schematic at tt the largest pair fell from 1.52 V (`dly1`) to 1.37 V
(`pg` against the top plate, and `qb` against the supply). After
extraction (spec group, 2026-12-21, stopped before the memory bench had
finished) the stress
figure was 1.45 to 1.50 V at the seven corners against 1.56 to 1.63 V, but
`dly1` against the supply was again the largest pair (1.50 V at ss 0 C),
the supply current rose to 0.591 to 0.5985 mA (ff 0 C, 1.5 uA from the
row), the nonlinearity at ss 0 C to 0.375 %, the settling error to
0.050 to 0.112 %, and the steering time at ss 85 C to 1.89 ns. The input of
0.38 I_FS still decided 1 at every corner. The variant was not taken
(design review, row D2).

9.4  Stress: spaced clock-buffer stubs and the hold gate turned round
---------------------------------------------------------------------

The committed extraction showed where the largest pair came from: `dly1`
had 20.7 fF of wiring, 5.9 fF of it to `phib` and 5.9 fF to `hold`, which
both fall when `phi` rises while the inverter that drives `dly1` is itself
switching. The coupling ran through stubs of the clock buffers standing side
by side at one slot pitch and through stubs of the two rows meeting end to
end in one slot. Three changes were made:

- The tiles of MIN2, MIN3, MHN2, MLN1A, MLN1B, MLN2A, MLN2B, MLN3A and MLN3B
  in the NMOS row and of MIP2, MIP3, MHP2, MLP1A, MLP1B, MLP2A, MLP2B, MCR1
  and MCR2 in the PMOS row draw their stubs two slot pitches apart (the
  placement table's `spaced`).
- The stubs of `dly1` and `hold` share no slot with a stub of another net
  in the other row (`alone`).
- The hold gate's PMOS pair is turned round, so that the `phi` device is at
  the output and the `dly1` device holds `nh` at the supply across the
  edge, and its `dly1` NMOS is 0.5 um wide (it only keeps `hold` low
  between the falling `phi` and the falling `dly1`).

Own probes of the settle deck cut at 27 ns on each extraction gave, for the
largest pair at tt and ss 0 C: 1.604 and 1.630 V committed, 1.513 and
1.537 V with the buffer stubs spaced, 1.406 and 1.427 V (now the latch
output `outp` above the supply) with the hold gate turned round as well,
and 1.358 and 1.383 V with the latch stubs spaced and `dly1` and `hold`
alone in their slots. Other layouts of the same circuit scattered the
figure between 1.36 and 1.43 V, because each moved other nets in the
channel. Spacing only the three buffer PMOS tiles kept the channel order of
the first sign-off but gave 1.36 to 1.41 V, a nonlinearity of 0.496 % at
ss 85 C and a wrong decision at 0.38 I_FS at every corner (spec group of
2026-12-22 01:20, stopped in its memory bench), so the layout taken is the
one above. It puts the reference switch MRO over the latch, whose stubs
then hold `iout` above `tail` and `x2`, so `iout` lies above `nm` and `iin`
(tracks 9, 5 and 8); the test of the channel order of the first sign-off
lists that as a miss.

The CI run of the commit that made this change (clean clone of 7afa495,
2026-12-22, 45.5 min) met every row that the first sign-off met, caught
the four planted faults, and gave the figures below; decision errors count
the near-threshold inputs that decided wrongly, and `dout` and `st` are
the largest decision and steering times of the settle bench.

========  ======  ========  ======  ========  ======  ======  =========  ======  ======
corner    gain    nonlin    idd     settle    memory  stress  decision   dout    st
                  (%)       (mA)    (%)       (LSB)   (V)     errors     (ns)    (ns)
========  ======  ========  ======  ========  ======  ======  =========  ======  ======
tt        1.573   0.111     0.579   0.027     0.112   1.358   0          1.697   1.452
ss_hot    1.569   0.115     0.575   0.074     0.227   1.363   1          1.834   1.515
ss_cold   1.568   0.084     0.578   0.087     0.139   1.384   0          2.406   2.093
ff_hot    1.578   0.203     0.580   0.102     0.123   1.333   0          1.402   1.218
ff_cold   1.578   0.136     0.582   0.029     0.093   1.346   0          1.244   1.060
sf        1.571   0.078     0.579   0.029     0.121   1.348   0          1.694   1.467
fs        1.575   0.142     0.579   0.111     0.114   1.367   0          1.708   1.450
========  ======  ========  ======  ========  ======  ======  =========  ======  ======

The least saturation margin is that of MCD at ff 85 C in the memory bench,
1.3 mV (3.9 mV in section 8.1), and the largest drain difference 7.8 mV.
The settling figures scatter with the extraction's node order: two own
``signoff run --only drc,lvs,pex,spec`` of the same layout (2026-12-22
00:53 and 01:36) gave 0.027 to 0.091 % and 0.011 to 0.106 %.

The stress figure fell from 1.56 to 1.63 V to 1.33 to 1.38 V, still over
the row's 1.32 V: `dly1` against the supply is the largest pair at six
corners (`dly1` dips 0.13 to 0.18 V below ground when `phi` rises), and the
latch's `x1` against its tail at ss 0 C (1.384 V). The supply current fell
by 5 to 11 uA against section 8.1 and the nonlinearity to 0.08 to 0.20 %
(0.17 to 0.34 % there); the cause of either was not separated. The latch
clock now fires 0.1 ns earlier (0.30 against 0.40 ns after the falling
`phi` at tt, in probes of this layout and of the committed one), most
likely because `dly1` carries less load and less coupling, and the input
of 0.38 I_FS decides right at every corner but ss 85 C (design review,
rows D6 and D7). The decision at that input moves with the layout: the
layout that kept the first channel order decided it wrongly at every
corner.

9.5  Comparator with its own samples, mirrored front end (not taken)
--------------------------------------------------------------------

Row D1 asked for a front end drawn as a mirror image, so the layout
generator was given, in a work copy of 2026-12-22 that is not committed,
mirrored tiles (the source and drain strips of a one-finger device swapped
and its stubs mirrored about the body centre), a mirrored group drawn about
one axis in the NMOS row and about the same axis in the PMOS row, quiet
nets that share the lowest track where their spans leave room, a track with
a quiet net carrying no other net, no clock on the track beside a net of a
differential pair, and the stubs of a sampling switch two slot pitches
apart. The comparator group ran MKT, MKC2, MAP2, MAT2, MCN1, MCI1, MON5 and
MCT2 mirrored, then MCT1, MON6, MCI2, MCN2, MAT1, MAP1, MKC1 and MKG (both
tails split in two halves), with MAL2, MCR3, MCR1, MOP5 and MCP1 mirrored
above them about the same axis. `gc` and `tc` shared the track of `g2`,
`pa1` and `pa2` the next, `x1` and `x2` the one above, with `vss` over all
of them. DRC and LVS passed. The extraction then gave equal couplings to
the two hold nodes: 1.0194 and 1.0187 fF from `gb` in the first drawing,
0.4518 fF to each with the switch stubs spaced; 4.33 fF from `pa1` to `x2`
and from `pa2` to `x1`; 3.75 and 3.78 fF from `clkc` to `outn` and `outp`.
Row D1's matching was met in the drawing. The stage's rows were not.

The runs below are ``signoff run --only drc,lvs,pex,spec`` on each work
copy (2026-12-21 23:44 to 2026-12-22 00:40), and own probes of the settle
deck cut at 27 ns with the waveforms of both hold nodes, the preamplifier
outputs and the latch.

=========  ==============================  ==========  ============  ===========  ============  ==========
variant    sizes that differ               decisions   settle (%)    memory       supply (mA)   nonlin (%)
                                           wrong                     (LSB)
=========  ==============================  ==========  ============  ===========  ============  ==========
1          MKG 0.3, MKC 1/0.5, MAP 2/0.5,  1 (ff 85),  0.036 to      0.44 to      0.585 to      0.245 to
           MAL 2/0.5, no MAX               ss void     0.209         1.32         0.598         0.419
2          MKG 0.5, MKC 2/0.5, MAP 2/0.5,  all 0.62    (probe only)
           MAL 8/0.5 with MAX 4/0.5        decide 0
5          MKG 0.5, MKC 2/0.5, MAP 4/0.5,  0           0.072 to      0.60 to      0.589 to      0.177 to
           MCI 4/0.5, MCT 2 x 4 um                     0.455         1.15         0.599         0.373
7          as 5 with MKG 1.0, MKC 1/0.5    0           0.125 to      0.54 to      0.590 to      0.186 to
                                                       0.535         1.14         0.609         0.324
=========  ==============================  ==========  ============  ===========  ============  ==========

Widths and lengths are in um; the latch sizes not named are those of the
committed stage. "ss void": the settle bench printed nothing at ss 85 C and
ss 0 C, because a near-threshold `dout` took longer than the bench's 3 ns
window (2.5 to 2.9 ns already on full-scale steps). What the probes showed:

- The sampling edge moved both hold nodes down together by 140 mV in
  variant 1, 65 mV with the switch stubs spaced and 100 to 116 mV with the
  1 um switch. At ff 85 C `g1` sits near 0.50 V, so the preamplifier's tail
  left saturation: its gain at the latch clock fell to 0.2 to 0.8 from 1.5
  in track, and the latch's own offset decided.
- The held difference came out 0 to 4.8 mV above the tracked one,
  varying with the input. It formed while the switches were still on,
  when the boosted gate first rose by 150 mV and fell, and not at the
  bench's ideal `vth` source: a 2 kOhm, 200 fF `vth` line gave the same
  offset (4.2 and 2.4 mV).
- The latch took 0.85 to 1.08 ns from its clock to half swing at tt against
  0.44 ns in the committed stage, whose preamplifier holds its outputs at
  0.74 to 0.80 V; diode loads of 2 um hold them near 0.62 V, where the
  latch's input pair (2 um / 0.5 um) has little overdrive. Doubling the
  input pair and the latch tail gained 0.3 to 0.5 ns in the probes, and
  variant 5, which has them, drew 6 to 11 uA more than the committed stage.
- With the cross-coupled loads of the committed preamplifier on the held
  inputs (variant 2) the preamplifier had not left its previous hold state
  at the end of track: its outputs stood 30 to 61 mV the wrong way at the
  latch clock at every corner.
- Memory rose to 0.44 to 1.32 LSB and stayed there when the switch was
  made twice as fast (variants 5 and 7), so the slow settling of the hold
  node through its switch is not its cause. The quiet tracks of the
  comparator had moved the `vss` shield off the track right above `g2`,
  and the extraction of variant 1 coupled `g2` to `nm` by 7.91 fF and to
  `gb` by 0.88 fF against 6.87 and 0.54 fF in the committed stage; which of
  these moves the held output was not separated.

The second attempt is not taken (design review, rows D4 and D5).

9.6  Settling just under the switching point
--------------------------------------------

The nearby bench searches the clocked switching point of the stage under
test by bisection between 0.40 and 0.66 I_FS in six trials within one run.
Each trial follows a decision 0 on an input of 0.05 I_FS and a decision 0 of
the preceding stage, and the load stage then tracks the held output for
30 ns. The own row `settling_nearby` holds the current into the load stage
at its sampling edge, 3.5 ns into its track window, within 0.2 % of its
value after 30 ns, for every trial that decided 0. The table below gives
the committed stage after extraction, from the clean-clone CI run of
6e0be04 (2026-12-23, 21.8 min). The error is that of the highest input
that decided 0, and the switching point lies between it and the next
higher input of the search. Own ``signoff sim`` runs of the same layout
gave the same inputs and 0.711 % at ss 0 C, the scatter of the
extraction's node order.

========  ===========  ==================
corner    error (%)    input deciding 0
                       last (I_FS)
========  ===========  ==================
tt        0.082        0.514
ss_hot    0.546        0.457
ss_cold   0.644        0.473
ff_hot    0.026        0.526
ff_cold   0.014        0.546
sf        0.063        0.510
fs        0.094        0.514
========  ===========  ==================

The row is missed at ss 85 C and ss 0 C. Near the switching point the
latch resolves on a preamplifier output that is still moving. In an own
probe deck of the three-stage bench circuit on the committed extraction at
ss 0 C (2026-12-23), `st` fell 2.05, 2.18 and 2.50 ns after the sampling
edge for inputs of 0.40, 0.43 and 0.46 I_FS after a decision 0 of the
preceding stage, against 1.49 ns for an input of 0.05 I_FS, and 0.48 I_FS
decided 1. The residue step then starts late in the load's track window,
which opens 0.5 ns after the edge.

The nearby deck of an own ``signoff sim`` run on the same extraction at ss
0 C, rerun with the comparator's nodes saved (2026-12-23), shows why. In
the trial at 0.465 I_FS, `g1` lay 3.4 mV under `vth` 1 ns before the edge
and 4.9 mV under it at the edge, but the preamplifier output was still 22
mV on the side of a decision 1 at the edge: its time constant (about 1.2 ns
at tt, section 9.2) had not worked off the 0.70 V that `g1` held while the
stage was in hold. A DC sweep of the same extraction in track puts the
preamplifier's crossing 0.2 mV above `vth`, with no hysteresis. After the
edge the stage's own switch charge pulled `g1` 14 mV down by 0.4 ns and the
preceding stage's return to track lifted it to 19 mV above its value at the
edge by 0.8 ns, while both latch outputs were still near 0.6 V 1.5 ns after
the edge; `st` fell at 2.54 ns. So the switching point is where the lagging
preamplifier output crosses zero as the latch fires, and there the latch
input keeps moving while the latch resolves.

A faster latch or steering path moves the switching point and the
full-scale step settling of the next stage with it, because the steering of
every stage is part of what moves the next stage's `g1`. A faster
preamplifier alone hands the latch the motion of `g1` after the edge. A
latch that reads the preamplifier outputs held from the edge needs a
preamplifier that settles within the track window from any `g1` of the hold
phase while it keeps the latch's input common mode near 0.7 V, hold nodes
large against the latch pair's gate capacitance, and hold wiring shielded
from the clock and output nets. Holding `g1` and `vth` ahead of the
preamplifier instead puts the hold capacitance on `g1`, which already
carries the held gate's 130 fF through MS in track, so there the hold nodes
must stay small (section 9.2). Either way the mend is the comparator with
its own sampled inputs (design review, row D8).
