# ---------------------------------------------------------------------------
# schedule.py   input levels and clock timing of the stage benches
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

from ..measure import LONG_NS, NEARBY_TRIALS

# ===========================================================================
# Timing
# ===========================================================================
# Two start slots: the first period after the operating point still draws a
# start-up current that depends on the node order of the extraction (8.7 uA
# of supply at tt), so the first measured level waits one more period.

PERIOD_NS  = 8.0
TRACK_NS   = 3.5
GAP_NS     = 0.5
EDGE_NS    = 0.05
FINAL_NS   = 20.0
START_SLOTS = 2
END_SLOTS   = 1
ALTERNATIONS = 2
PROBE_NS   = 0.05

FIT_LEVELS     = [round(0.05 + 0.06 * k, 4) for k in range(16)]
STATIC_LEVELS  = (0.3, 0.7, 0.0, 1.0)
STEP_LOW       = 0.05
STEP_HIGH      = 0.95
FOLD_TOP       = 0.9


@dataclass
class Sample:
    x: float
    kind: str
    sample_ns: float
    held_ns: float
    period_start_ns: float
    period_end_ns: float
    edge_ns: float = 0.0       # phi of the stage under test starts to fall
    change: int = 0            # expected move of dout at that edge: 1 up, -1 down


@dataclass
class Schedule:
    phase1: list = field(default_factory=list)
    phase2: list = field(default_factory=list)
    steps: list = field(default_factory=list)
    samples: list = field(default_factory=list)
    stop_ns: float = 0.0


# ===========================================================================
# Building blocks
# ===========================================================================

def preceding_input(x: float, radix: float, fold_top: float = FOLD_TOP, decision: int = None) -> float:
    # Pick the decision half of the preceding stage so that its residue lands
    # on x, keeping its own input inside or just outside 0 to 1, unless the
    # preceding stage's decision is given.
    if decision is None:
        decision = 1 - decided(x)
    if decision == 0:
        return (fold_top - x) / radix
    return (fold_top + radix / 2 - x) / radix


def decided(x: float) -> int:
    return int(x >= 0.5)


# samples whose preceding stage decides 0, so that its reference returns
# into the input node at its next track start while the stage under test
# decides, with their input levels
ERROR_LEVELS = {"err_high": 0.62, "err_low": 0.38}


def pulse(points: list, start: float, width: float):
    points += [(start, 0.0), (start + EDGE_NS, 1.0), (start + width, 1.0), (start + width + EDGE_NS, 0.0)]


def preceding_level(x: float, kind: str, radix: float) -> float:
    return preceding_input(x, radix, decision=0 if kind in ERROR_LEVELS else None)


def build(slots: list, radix: float, start_slots: int = START_SLOTS) -> Schedule:
    """slots: (x, kind, track window of the stage under test) per sample."""
    schedule = Schedule()
    slots = ([(slots[0][0], "start", TRACK_NS)] * start_slots + list(slots)
             + [(slots[-1][0], "end", TRACK_NS)] * END_SLOTS)

    # A slot is one period: the preceding and load stages track first
    # (phase 2), the stage under test after the gap (phase 1).
    starts, time = [], 0.0
    for x, kind, track in slots:
        starts.append(time)
        time += TRACK_NS + GAP_NS + track + GAP_NS

    # The end slot is there only for the load stage to track the last held
    # output, so the run stops when that track window closes, ahead of its
    # edges.
    schedule.stop_ns = starts[-1] + TRACK_NS

    schedule.phase1 = [(0.0, 0.0)]
    schedule.phase2 = []
    level = preceding_level(slots[0][0], slots[0][1], radix)
    schedule.steps = [(0.0, level)]
    for index, (x, kind, track) in enumerate(slots):
        start = starts[index]
        if kind == "end":
            schedule.phase2 += [(start, 0.0), (start + EDGE_NS, 1.0)]
            continue
        pulse(schedule.phase2, start, TRACK_NS)
        pulse(schedule.phase1, start + TRACK_NS + GAP_NS, track)

        # The input moves while the preceding stage holds, one slot ahead.
        if index + 1 < len(slots):
            change = start + TRACK_NS + GAP_NS + 1.0
            new = preceding_level(slots[index + 1][0], slots[index + 1][1], radix)
            schedule.steps += [(change, level), (change + 0.1, new)]
            level = new

        if kind not in ("start", "end"):
            edge = start + TRACK_NS + GAP_NS + track
            following = starts[index + 1]
            # The decision held at the operating point is not known (every
            # stage holds whatever its held gate settled to), so a sample in
            # the first slot counts as no change.
            previous = slots[index - 1][0] if index > 0 else x
            change = decided(x) - decided(previous)
            schedule.samples.append(Sample(x, kind, edge - PROBE_NS, following + TRACK_NS - PROBE_NS,
                                           start, following, edge, change))
    return schedule


# ===========================================================================
# Benches
# ===========================================================================

def transfer_schedule(radix: float) -> Schedule:
    # The fit levels step by 0.06 I_FS per sample.
    return build([(x, "fit", TRACK_NS) for x in FIT_LEVELS], radix)


def memory_schedule(radix: float) -> Schedule:
    slots = []
    for x in STATIC_LEVELS:
        slots += [(x, "repeat", TRACK_NS), (x, "static", TRACK_NS)]
    for pair in ((0.3, 0.7), (0.0, 1.0)):
        for _ in range(ALTERNATIONS):
            slots += [(pair[0], "alternate", TRACK_NS), (pair[1], "alternate", TRACK_NS)]
    schedule = build(slots, radix)
    schedule.samples = [sample for sample in schedule.samples if sample.kind != "repeat"]
    return schedule


def settle_schedule(radix: float, track_ns: float = TRACK_NS) -> Schedule:
    low, high = STEP_LOW, STEP_HIGH
    # The held output of a sample is read while the next sample tracks, so
    # the step and final samples are followed by one of the same level; the
    # input would otherwise move under the held gate. Each final sample
    # follows a sample of the other level, as its step does.
    # The near-threshold samples come first, each after a decision 0 of the
    # preceding stage and after a decision of the other kind, so that dout
    # moves: one start slot at the low level sets a decision 0, which the
    # operating point does not (every stage holds whatever its held gate
    # settled to there). They take the place of the second start slot, whose
    # start-up current only the supply figure of the transfer bench has to
    # wait for, so the run is one period longer.
    slots = [(low, "start", track_ns), (ERROR_LEVELS["err_high"], "err_high", track_ns),
             (ERROR_LEVELS["err_low"], "err_low", track_ns),
             (low, "init_up", track_ns), (high, "step_up", track_ns), (high, "init_down", track_ns),
             (high, "hold", track_ns), (low, "step_down", track_ns), (low, "hold", track_ns),
             (high, "final_up", FINAL_NS), (high, "hold", track_ns), (low, "final_down", FINAL_NS)]
    schedule = build(slots, radix, start_slots=0)
    schedule.samples = [sample for sample in schedule.samples if sample.kind != "hold"]
    return schedule


# ===========================================================================
# Nearby bench
# ===========================================================================

@dataclass
class Trial:
    index: int
    start_ns: float
    edge_ns: float             # phi of the stage under test starts to fall
    low_ns: float              # pause that sets the low input
    early_ns: float
    final_ns: float
    decide_ns: float = None    # pause that sets the next input, none after the last trial


@dataclass
class Search:
    phase1: list = field(default_factory=list)
    phase2: list = field(default_factory=list)
    first_ns: float = 0.0      # pause that sets the first input
    trials: list = field(default_factory=list)
    stop_ns: float = 0.0
    low_input: float = 0.0     # input of the preceding stage for STEP_LOW


def nearby_schedule(radix: float, trials: int = NEARBY_TRIALS) -> Search:
    # The control block pauses the run 1 ns into a track window of the stage
    # under test, while the preceding stage holds, and sets the preceding
    # stage's input there: the low input after every trial and the next
    # searched input after every low slot.
    search = Search(phase1=[(0.0, 0.0)], low_input=preceding_input(STEP_LOW, radix))
    delay = TRACK_NS + GAP_NS

    # start slot: the stage under test decides 0 on the low input
    pulse(search.phase2, 0.0, TRACK_NS)
    pulse(search.phase1, delay, TRACK_NS)
    search.first_ns = delay + 1.0
    start = delay + TRACK_NS + GAP_NS

    for index in range(1, trials + 1):
        pulse(search.phase2, start, TRACK_NS)
        pulse(search.phase1, start + delay, TRACK_NS)
        edge = start + delay + TRACK_NS
        held = edge + GAP_NS
        trial = Trial(index, start, edge, start + delay + 1.0, held + TRACK_NS - PROBE_NS,
                      held + LONG_NS - PROBE_NS)
        search.trials.append(trial)

        # The run stops when the last final value is read, so the last long
        # window has no falling edge.
        if index == trials:
            search.phase2 += [(held, 0.0), (held + EDGE_NS, 1.0)]
            search.stop_ns = held + LONG_NS
            break
        pulse(search.phase2, held, LONG_NS)

        # low slot: the stage under test decides 0 again before the next trial
        low = held + LONG_NS + GAP_NS
        pulse(search.phase1, low, TRACK_NS)
        trial.decide_ns = low + 1.0
        start = low + TRACK_NS + GAP_NS
    return search
