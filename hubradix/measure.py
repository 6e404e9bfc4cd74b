# ---------------------------------------------------------------------------
# measure.py   figures of the stage benches from their data files
# ---------------------------------------------------------------------------
# Standard library only: signoff runs the post scripts with the system python3.

import math
from dataclasses import dataclass

MS_ON_LIMIT_V    = 0.002
DRIFT_LIMIT_V    = 0.001
LOGIC_MARGIN     = 0.2
LSB_LEVELS       = 256
MIN_POINTS_HALF  = 3

TRANSFER_KINDS = {"fit": 16}
MEMORY_KINDS   = {"static": 4, "alternate": 8}
HEADER_KEYS    = ("stage", "drift")
SAT_DEVICES    = {"MD": "nmos", "MCD": "nmos", "MF": "pmos", "MFC": "pmos", "MMP": "nmos",
                  "MCMP": "nmos", "MM": "nmos", "MCM": "nmos", "MR": "pmos", "MRC": "pmos"}
BIAS_LINES     = ("vbf", "vbr", "vbc", "vbp", "vth")
STATIC_INPUTS  = (0.3, 0.7, 0.0, 1.0)


class BenchDataError(Exception):
    pass


@dataclass
class Level:
    kind: str
    x: float
    current_in: float
    current_out: float
    decision: int
    g1: float
    g2: float
    nd: float
    held_g2: float
    nm: float
    node_out: float
    nf: float
    supply: float


# ===========================================================================
# Reading
# ===========================================================================

def number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise BenchDataError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchDataError(f"{what}: {text} is not finite")
    return value


def read_records(text: str) -> dict:
    records = {"level": [], "sat": []}
    ended = False
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if ended:
            raise BenchDataError(f"line {line_number}: data after the end marker")
        key = fields[0]
        if key == "end":
            ended = True
        elif key in ("level", "sat"):
            records[key].append((line_number, fields[1:]))
        elif key not in HEADER_KEYS:
            raise BenchDataError(f"line {line_number}: unknown record '{key}'")
        elif key in records:
            raise BenchDataError(f"line {line_number}: '{key}' appears twice")
        else:
            records[key] = [number(field, f"line {line_number} ({key})") for field in fields[1:]]
    if not ended:
        raise BenchDataError("no end marker: the run stopped early")
    return records


def decision(voltage: float, vdd: float, what: str) -> int:
    if voltage < LOGIC_MARGIN * vdd:
        return 0
    if voltage > (1 - LOGIC_MARGIN) * vdd:
        return 1
    raise BenchDataError(f"{what}: decision output at {voltage:.3f} V is neither low nor high")


def transfer_levels(records: dict, vdd: float, kinds: dict = TRANSFER_KINDS) -> list:
    levels = []
    for line_number, fields in records["level"]:
        if len(fields) != 13:
            raise BenchDataError(f"line {line_number}: {len(fields)} fields, 13 expected")
        kind = fields[0]
        if kind not in kinds:
            raise BenchDataError(f"line {line_number}: unknown level kind '{kind}'")
        values = [number(field, f"line {line_number}") for field in fields[1:]]
        where = f"line {line_number}"
        levels.append(Level(kind, values[0], values[1], values[2], decision(values[3], vdd, where),
                            *values[4:]))

    for kind, count in kinds.items():
        found = sum(level.kind == kind for level in levels)
        if found != count:
            raise BenchDataError(f"{found} '{kind}' levels, {count} expected")
    return levels


def header(records: dict, key: str, count: int) -> list:
    if key not in records:
        raise BenchDataError(f"the '{key}' line is missing")
    if len(records[key]) != count:
        raise BenchDataError(f"the '{key}' line has {len(records[key])} values, {count} expected")
    return records[key]


# ===========================================================================
# Operating-point checks
# ===========================================================================

def check_drift(values: list):
    """values: start and end voltage of every bias line, in BIAS_LINES order.
    A line that moves during the run was not at its DC value, and every
    figure of the run would be taken off a wrong bias."""
    if len(values) != 2 * len(BIAS_LINES):
        raise BenchDataError(f"the 'drift' line has {len(values)} values, "
                             f"{2 * len(BIAS_LINES)} expected")
    moves = {line: values[2 * index + 1] - values[2 * index] for index, line in enumerate(BIAS_LINES)}
    line = max(moves, key=lambda name: abs(moves[name]))
    if abs(moves[line]) > DRIFT_LIMIT_V:
        raise BenchDataError(f"bias line {line} moved by {1e3 * moves[line]:.2f} mV during the run, "
                             f"more than {1e3 * DRIFT_LIMIT_V:.0f} mV: it was not at its DC value")


def check_switch(levels: list):
    for level in levels:
        if abs(level.g2 - level.g1) > MS_ON_LIMIT_V:
            raise BenchDataError(f"level {level.kind} {level.x}: g2 is {1e3 * (level.g2 - level.g1):.2f} "
                                 f"mV from g1 at the end of track, MS is not on")


# ===========================================================================
# Operating-point figures
# ===========================================================================

def drain_match(levels: list) -> float:
    """Largest difference of the MM and MD drains, in mV."""
    return max(1e3 * abs(level.nm - level.nd) for level in levels)


def saturation_margins(records: dict, level_count: int) -> dict:
    """Smallest VDS - VDSAT of every signal-path device over the levels, in mV.

    A 'sat' line holds the level index, the device, its kind, the replica's
    drain voltage (VDS, negative for a PMOS) and the model's vdss."""
    margins = {}
    for line_number, fields in records["sat"]:
        where = f"line {line_number}"
        if len(fields) != 5:
            raise BenchDataError(f"{where}: {len(fields)} fields in a 'sat' line, 5 expected")
        index_text, device, kind = fields[:3]
        if device not in SAT_DEVICES:
            raise BenchDataError(f"{where}: unknown device '{device}'")
        if kind != SAT_DEVICES[device]:
            raise BenchDataError(f"{where}: {device} is {SAT_DEVICES[device]}, the line says {kind}")
        if not index_text.isdigit() or int(index_text) >= level_count:
            raise BenchDataError(f"{where}: level index '{index_text}' is not one of the "
                                 f"{level_count} levels")
        vds, vdsat = (number(field, where) for field in fields[3:])
        if vdsat <= 0:
            raise BenchDataError(f"{where}: VDSAT of {device} is {vdsat}, not positive")
        key = (int(index_text), device)
        if key in margins:
            raise BenchDataError(f"{where}: {device} at level {key[0]} appears twice")
        margins[key] = 1e3 * ((vds if kind == "nmos" else -vds) - vdsat)

    missing = [(index, device) for index in range(level_count) for device in SAT_DEVICES
               if (index, device) not in margins]
    if missing:
        index, device = missing[0]
        raise BenchDataError(f"{len(missing)} saturation values missing, the first {device} at "
                             f"level {index}")
    return {device: min(margins[(index, device)] for index in range(level_count))
            for device in SAT_DEVICES}


def operating_figures(records: dict, levels: list) -> dict:
    margins = saturation_margins(records, len(levels))
    figures = {"drain_match_mv": drain_match(levels),
               "sat_margin_mv": min(margins.values())}
    figures.update({f"sat_{device.lower()}_mv": value for device, value in margins.items()})
    return figures


# ===========================================================================
# Figures
# ===========================================================================

def common_slope_fit(points: list) -> tuple:
    # points: (input, output, decision); one slope, one intercept per decision
    halves = {0: [], 1: []}
    for current_in, current_out, half in points:
        halves[half].append((current_in, current_out))
    for half, members in halves.items():
        if len(members) < MIN_POINTS_HALF:
            raise BenchDataError(f"decision {half} has {len(members)} fit points, at least "
                                 f"{MIN_POINTS_HALF} are needed")

    numerator = denominator = 0.0
    means = {}
    for half, members in halves.items():
        mean_in = sum(member[0] for member in members) / len(members)
        mean_out = sum(member[1] for member in members) / len(members)
        means[half] = (mean_in, mean_out)
        numerator += sum((a - mean_in) * (b - mean_out) for a, b in members)
        denominator += sum((a - mean_in) ** 2 for a, _ in members)
    if denominator <= 0:
        raise BenchDataError("the fit inputs do not vary")

    slope = numerator / denominator
    intercepts = {half: mean_out - slope * mean_in for half, (mean_in, mean_out) in means.items()}
    return slope, intercepts


def checked_levels(text: str, kinds: dict) -> tuple:
    records = read_records(text)
    full_scale, vdd = header(records, "stage", 2)
    check_drift(header(records, "drift", 2 * len(BIAS_LINES)))
    if full_scale <= 0:
        raise BenchDataError(f"full-scale current {full_scale} is not positive")

    levels = transfer_levels(records, vdd, kinds)
    check_switch(levels)
    return levels, full_scale, operating_figures(records, levels)


def transfer_figures(text: str) -> dict:
    levels, full_scale, operating = checked_levels(text, TRANSFER_KINDS)

    # Currents into the iin and iout pins; the reference steered into the
    # output only moves the intercept of its half.
    fit = [(level.current_in, -level.current_out, level.decision) for level in levels]
    slope, intercepts = common_slope_fit(fit)
    if slope <= 0:
        raise BenchDataError(f"the fitted slope {slope:.4f} is not positive")

    nonlinearity = max(abs(-level.current_out - (slope * level.current_in + intercepts[level.decision]))
                       for level in levels)

    # The DUT supply source delivers current, so ngspice reports it negative.
    drawn = [level for level in levels if level.supply >= 0]
    if drawn:
        raise BenchDataError(f"level {drawn[0].kind} {drawn[0].x}: supply current "
                             f"{drawn[0].supply:.4g} A is not drawn from vdd")
    supply = max(-level.supply for level in levels)
    return {"gain": slope,
            "nonlin_pct": 100 * nonlinearity / full_scale,
            "idd_ma": 1e3 * supply} | operating


def memory_figures(text: str) -> dict:
    levels, full_scale, operating = checked_levels(text, MEMORY_KINDS)

    statics = {}
    for level in levels:
        if level.kind == "static":
            statics[level.x] = level
    if sorted(statics) != sorted(STATIC_INPUTS):
        raise BenchDataError(f"static levels {sorted(statics)}, {sorted(STATIC_INPUTS)} expected")

    # Local slope of each decision half from its two static levels, used to
    # refer the output difference to the input and to remove the small
    # difference between the alternating and the static input current.
    slopes = {}
    for half, (low, high) in {0: (0.0, 0.3), 1: (0.7, 1.0)}.items():
        first, second = statics[low], statics[high]
        if first.decision != half or second.decision != half:
            raise BenchDataError(f"static levels {low} and {high} decided {first.decision} and "
                                 f"{second.decision}, both should decide {half}")
        span = second.current_in - first.current_in
        if span <= 0:
            raise BenchDataError(f"static levels {low} and {high} have no rising input")
        slopes[half] = (first.current_out - second.current_out) / span
        if slopes[half] <= 0:
            raise BenchDataError(f"static levels {low} and {high} give no positive slope")

    lsb = full_scale / LSB_LEVELS
    memory = 0.0
    for level in levels:
        if level.kind != "alternate":
            continue
        if level.x not in statics:
            raise BenchDataError(f"alternating level {level.x} has no static level")
        reference = statics[level.x]
        if reference.decision != level.decision:
            raise BenchDataError(f"alternating level {level.x} decided {level.decision}, "
                                 f"its static level {reference.decision}")
        slope = slopes[level.decision]
        shift = (reference.current_out - level.current_out) - slope * (level.current_in - reference.current_in)
        memory = max(memory, abs(shift) / slope / lsb)
    return {"memory_lsb": memory} | operating


def print_figures(figures: dict):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# ===========================================================================
# Settle bench
# ===========================================================================

SETTLE_KINDS       = ("init_up", "step_up", "final_up", "init_down", "step_down", "final_down")
DECISION_KINDS     = {"step_up": 1, "final_up": 1, "step_down": -1, "final_down": -1}
DECISION_WINDOW_NS = 3.0       # the settle deck looks for dout this long after the edge
# near-threshold samples after a decision 0 of the preceding stage: the
# decision each must give and the move of dout that the schedule expects
NEARBY_KINDS       = {"err_high": (1, 1), "err_low": (0, -1)}
# the near-threshold sample right before another: where it held the same
# decision, dout of the later one has no move to time
NEARBY_AFTER       = {"err_low": "err_high"}
STEER_KINDS        = ("step_down", "final_down")


def delay_ns(edge: float, crossing: float, what: str) -> float:
    delay = (crossing - edge) * 1e9
    if not 0 < delay < DECISION_WINDOW_NS:
        raise BenchDataError(f"{what} crossed {delay:.3f} ns after phi, outside 0 to "
                             f"{DECISION_WINDOW_NS:g} ns")
    return delay


def keep(table: dict, fields: list, kinds, what: str, where: str, moves: dict = None):
    # fields: key, kind, [the move of dout that the schedule expects,] numbers
    kind = fields[1]
    if kind not in kinds or kind in table:
        raise BenchDataError(f"{where}: unexpected or repeated {what} '{kind}'")
    values = fields[2:]
    if moves is not None:
        if values[0] != str(moves[kind]):
            raise BenchDataError(f"{where}: {what} {kind} moves dout by {values[0]}, "
                                 f"expected {moves[kind]}")
        values = values[1:]
    table[kind] = [number(field, where) for field in values]


def read_keyed(text: str, records: dict) -> list:
    """Stage values of a settle or nearby data file, with its drift checked.

    records: key -> (field count, handler of the line's fields and its
    place), for the bench's own lines."""
    stage = drift = None
    ended = False
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if ended:
            raise BenchDataError(f"line {line_number}: data after the end marker")
        key, where = fields[0], f"line {line_number}"
        if key == "end":
            ended = True
        elif key == "stage" and len(fields) == 4 and stage is None:
            stage = [number(field, where) for field in fields[1:]]
        elif key == "drift" and drift is None:
            drift = [number(field, where) for field in fields[1:]]
        elif key in records and len(fields) == records[key][0]:
            records[key][1](fields, where)
        else:
            raise BenchDataError(f"{where}: unreadable line '{line.strip()}'")
    if not ended:
        raise BenchDataError("no end marker: the run stopped early")
    if stage is None:
        raise BenchDataError("the 'stage' line is missing")
    if drift is None:
        raise BenchDataError("the 'drift' line is missing")
    check_drift(drift)
    return stage


def settle_figures(text: str) -> dict:
    records = {"sample": {}, "pair": [], "decision": {}, "steer": {}, "nearby": {}}
    moves = {kind: move for kind, (_, move) in NEARBY_KINDS.items()}

    def pair(fields: list, where: str):
        if fields[1] not in ("terminal", "junction"):
            raise BenchDataError(f"{where}: unknown pair kind '{fields[1]}'")
        records["pair"].append((fields[1], fields[2], fields[3], number(fields[4], where)))

    stage = read_keyed(text, {
        "sample":   (7, lambda fields, where: keep(records["sample"], fields, SETTLE_KINDS + tuple(NEARBY_KINDS),
                                                   "sample", where)),
        "decision": (5, lambda fields, where: keep(records["decision"], fields, DECISION_KINDS, "decision", where,
                                                   DECISION_KINDS)),
        "steer":    (4, lambda fields, where: keep(records["steer"], fields, STEER_KINDS, "steering", where)),
        "nearby":   (6, lambda fields, where: keep(records["nearby"], fields, NEARBY_KINDS,
                                                   "near-threshold sample", where, moves)),
        "pair":     (5, pair)})
    missing = [kind for kind in SETTLE_KINDS + tuple(NEARBY_KINDS) if kind not in records["sample"]]
    if missing:
        raise BenchDataError(f"samples missing: {', '.join(missing)}")
    if not records["pair"]:
        raise BenchDataError("no terminal pair was measured")
    missing = [kind for kind in DECISION_KINDS if kind not in records["decision"]]
    if missing:
        raise BenchDataError(f"decision times missing: {', '.join(missing)}")
    missing = [kind for kind in STEER_KINDS if kind not in records["steer"]]
    if missing:
        raise BenchDataError(f"steering times missing: {', '.join(missing)}")
    missing = [kind for kind in NEARBY_KINDS if kind not in records["nearby"]]
    if missing:
        raise BenchDataError(f"near-threshold decisions missing: {', '.join(missing)}")

    vdd = stage[1]
    samples = {}
    for kind, (x, current_out, dout, g1, g2) in records["sample"].items():
        # The gap between g2 and g1 at the end of a 3.5 ns step is what the
        # row measures, so the switch is checked on the settled samples only;
        # the near-threshold samples are steps too.
        if not kind.startswith("step") and kind not in NEARBY_KINDS and abs(g2 - g1) > MS_ON_LIMIT_V:
            raise BenchDataError(f"sample {kind}: g2 is {1e3 * (g2 - g1):.2f} mV from g1 at the "
                                 f"end of track, MS is not on")
        samples[kind] = (-current_out, decision(dout, vdd, f"sample {kind}"))

    errors = []
    for direction in ("up", "down"):
        initial, step, final = (samples[f"{part}_{direction}"] for part in ("init", "step", "final"))
        if step[1] != final[1]:
            raise BenchDataError(f"step {direction}: the 3.5 ns and the final sample decided "
                                 f"{step[1]} and {final[1]}")
        if initial[1] == final[1]:
            raise BenchDataError(f"step {direction}: no change of decision, the step is not full scale")
        swing = abs(final[0] - initial[0])
        if swing <= 0:
            raise BenchDataError(f"step {direction}: the output did not move")
        errors.append(100 * abs(step[0] - final[0]) / swing)

    figures = {}
    decisions, steering = [], []
    for kind, (edge, crossing) in records["decision"].items():
        if samples[kind][1] != (DECISION_KINDS[kind] > 0):
            raise BenchDataError(f"sample {kind}: dout moved the other way than its decision")
        decisions.append(delay_ns(edge, crossing, f"sample {kind}: dout"))
        figures[f"dout_ns_{kind}"] = decisions[-1]
    for kind, (edge, crossing) in records["steer"].items():
        steering.append(delay_ns(edge, crossing, f"sample {kind}: st"))
        figures[f"steer_ns_{kind}"] = steering[-1]

    # A wrong near-threshold decision is counted, not a broken run: dout and
    # st then do not move and their measures keep the deck's preset 0.
    wrong = 0
    for kind, (edge, crossing, steer) in records["nearby"].items():
        expected = NEARBY_KINDS[kind][0]
        if samples[kind][1] != expected:
            wrong += 1
            continue
        before = NEARBY_AFTER.get(kind)
        if before is not None and samples[before][1] == samples[kind][1]:
            # the sample before decided wrongly, so dout holds and its
            # measure keeps the deck's preset 0
            if crossing != 0:
                raise BenchDataError(f"sample {kind}: dout crossed though the decision of {before} held")
        else:
            decisions.append(delay_ns(edge, crossing, f"sample {kind}: dout"))
            figures[f"dout_ns_{kind}"] = decisions[-1]
        if expected == 0:
            steering.append(delay_ns(edge, steer, f"sample {kind}: st"))
            figures[f"steer_ns_{kind}"] = steering[-1]

    stress = max(value for _, _, _, value in records["pair"])
    return {"error_pct": max(errors), "stress_v": stress, "decision_ns": max(decisions),
            "steer_ns": max(steering), "decision_errors": wrong, **figures}


# ===========================================================================
# Nearby bench
# ===========================================================================

NEARBY_LOW    = 0.40       # bisection bounds of the nominal input, I_FS
NEARBY_HIGH   = 0.66
NEARBY_TRIALS = 6
LONG_NS       = 30.0       # the load tracks each trial's held output this long
NEARBY_MATCH  = 1e-9
ECHO_DIGITS   = 6          # significant digits of a value that ngspice's echo prints


def bisection(decisions: list) -> list:
    """Nominal input of every trial, in the order of the deck's control block."""
    low, high = NEARBY_LOW, NEARBY_HIGH
    inputs = []
    for decided in decisions:
        x = (low + high) / 2
        inputs.append(x)
        if decided:
            high = x
        else:
            low = x
    return inputs


def echoed(value: float) -> float:
    return float(f"{value:.{ECHO_DIGITS}g}")


def nearby_figures(text: str) -> dict:
    trials = []

    def trial(fields: list, where: str):
        if fields[1] != str(len(trials) + 1):
            raise BenchDataError(f"{where}: trial '{fields[1]}' where trial {len(trials) + 1} is due, "
                                 f"out of order or repeated")
        trials.append([number(field, where) for field in fields[2:]])

    stage = read_keyed(text, {"trial": (6, trial)})
    if len(trials) != NEARBY_TRIALS:
        raise BenchDataError(f"{len(trials)} trials, {NEARBY_TRIALS} expected")

    vdd = stage[1]
    decisions = [decision(dout, vdd, f"trial {index}") for index, (*_, dout) in enumerate(trials, 1)]

    # The deck picks each input from the decisions before it, so a wrong
    # branch of its control block shows here. Its echo rounds an input such
    # as 0.5503125 to six digits, and that form matches as well.
    results = []
    for index, ((x, early, final, _), expected, decided) in enumerate(
            zip(trials, bisection(decisions), decisions), 1):
        if min(abs(x - expected), abs(x - echoed(expected))) > NEARBY_MATCH:
            raise BenchDataError(f"trial {index}: input {x:.7g} I_FS, the bisection gives {expected:.7g}")
        if final == 0:
            raise BenchDataError(f"trial {index}: the final output current is 0")
        results.append((expected, decided, 100 * abs(early - final) / abs(final)))
    return search_figures(results)


def search_figures(results: list) -> dict:
    """results: nominal input, decision and settling error of every trial."""
    below = [(x, error) for x, decided, error in results if decided == 0]
    above = [(x, error) for x, decided, error in results if decided == 1]
    if not below or not above:
        raise BenchDataError(f"no switching point between {NEARBY_LOW:.2f} and {NEARBY_HIGH:.2f} I_FS: "
                             f"every trial decided {int(bool(above))}")
    return {"error_pct": max(error for _, error in below),
            "under_ifs": max(x for x, _ in below),
            "over_ifs": min(x for x, _ in above),
            "over_error_pct": max(error for _, error in above)}
