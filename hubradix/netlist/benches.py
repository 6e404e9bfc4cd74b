# ---------------------------------------------------------------------------
# benches.py   stage benches rendered for signoff and own runs
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from ..measure import DECISION_WINDOW_NS, NEARBY_HIGH, NEARBY_LOW
from . import SizingError, render
from .schedule import (ERROR_LEVELS, FOLD_TOP, TRACK_NS, memory_schedule, nearby_schedule, settle_schedule,
                       transfer_schedule)

MOS_SECTION = {"tt": "mos_tt", "ff": "mos_ff", "ss": "mos_ss", "sf": "mos_sf", "fs": "mos_fs"}

# stage under test: port nets of the bench, inner nets under xdut
DUT_PORTS = {"iin": "iin", "iout": "iout", "phi": "phi1", "dout": "ddut", "vbf": "vbf", "vbr": "vbr",
             "vbc": "vbc", "vbp": "vbp", "vth": "vth", "vdd": "vddd", "vss": "0"}


# ===========================================================================
# Headers
# ===========================================================================

def own_header(netlist: Path, process: str = "tt", temp: float = 27.0, mismatch: bool = False) -> str:
    if process not in MOS_SECTION:
        raise SizingError(f"unknown process corner '{process}'")
    section = MOS_SECTION[process] + ("_mismatch" if mismatch else "")
    return "\n".join([f".lib cornerMOSlv.lib {section}",
                      f".lib cornerCAP.lib cap_typ{'_mismatch' if mismatch else ''}",
                      f".temp {temp:g}",
                      f".include {Path(netlist).resolve()}"])


# ===========================================================================
# Terminal pairs of the stage under test
# ===========================================================================

def bench_node(net: str) -> str:
    return DUT_PORTS.get(net, f"xdut.{net}")


MOS_MODELS   = ("sg13_lv_nmos", "sg13_lv_pmos")
OTHER_MODELS = ("cap_cmim",)


def instance_lines(netlist_text: str) -> list:
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return [line for line in lines if line.split()[0].upper().startswith("X")]


def stress_pairs(netlist_text: str) -> list:
    """(device, node a, node b, kind) for every VGS, VGD, VDS and junction."""
    pairs = []
    for line in instance_lines(netlist_text):
        fields = line.split()
        models = [field for field in fields[1:] if field in MOS_MODELS + OTHER_MODELS]
        if len(models) != 1:
            raise SizingError(f"unreadable device line: {line}")
        if models[0] in OTHER_MODELS:
            continue
        if len(fields) < 6 or fields[5] not in MOS_MODELS:
            raise SizingError(f"unreadable device line: {line}")
        name, drain, gate, source, bulk, model = fields[:6]
        nodes = {net: bench_node(net) for net in (drain, gate, source, bulk)}
        for first, second in ((gate, source), (gate, drain), (drain, source)):
            if first != second:
                pairs.append((name, nodes[first], nodes[second], "terminal"))

        # forward bias of the source and drain junctions
        for terminal in {drain, source} - {bulk}:
            if model == "sg13_lv_nmos":
                pairs.append((name, nodes[bulk], nodes[terminal], "junction"))
            else:
                pairs.append((name, nodes[terminal], nodes[bulk], "junction"))
    if not pairs:
        raise SizingError("the stage netlist has no transistor")
    return pairs


# ===========================================================================
# Benches
# ===========================================================================

def radix(sizing: dict) -> float:
    value = sizing.get("stage", {}).get("radix")
    if value is None:
        raise SizingError("the sizing file lacks a value ([stage] radix)")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 1 < value < 2:
        raise SizingError(f"radix {value!r} is not a number between 1 and 2")
    return float(value)


# ===========================================================================
# Saturation replicas
# ===========================================================================

@dataclass(frozen=True)
class Replica:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    instant: str               # "sample": end of track, "held": in hold


# device: kind, drain, gate, source, bulk, size, instant. The input side is
# read at the end of track and the output side in hold. MMP and MCMP are the
# preceding stage's mirror and cascode, whose drain is the input node of the
# stage under test.
SIGNAL_PATH = {
    "MD":   ("nmos", "xdut.nd",  "iin",     "0",       "0",    "unit",    "sample"),
    "MCD":  ("nmos", "iin",      "vbc",     "xdut.nd", "0",    "cascode", "sample"),
    "MF":   ("pmos", "xdut.nf",  "vbf",     "vddd",    "vddd", "MF",      "sample"),
    "MFC":  ("pmos", "iin",      "vbp",     "xdut.nf", "vddd", "MFC",     "sample"),
    "MMP":  ("nmos", "xpre.nm",  "xpre.g2", "0",       "0",    "unit",    "sample"),
    "MCMP": ("nmos", "nin",      "vbc",     "xpre.nm", "0",    "cascode", "sample"),
    "MM":   ("nmos", "xdut.nm",  "xdut.g2", "0",       "0",    "unit",    "held"),
    "MCM":  ("nmos", "iout",     "vbc",     "xdut.nm", "0",    "cascode", "held"),
    "MR":   ("pmos", "xdut.nr",  "vbr",     "vddd",    "vddd", "MR",      "held"),
    "MRC":  ("pmos", "xdut.ref", "vbp",     "xdut.nr", "vddd", "MRC",     "held"),
}


def finger(sizing: dict, size: str) -> tuple:
    try:
        if size == "unit":
            return sizing["mirror"]["unit_w"], sizing["mirror"]["unit_l"]
        if size == "cascode":
            return sizing["cascode"]["unit_w"], sizing["cascode"]["unit_l"]
        device = sizing["device"][size]
        return device["w"] / device["ng"], device["l"]
    except (KeyError, TypeError, ZeroDivisionError) as error:
        raise SizingError(f"the sizing file lacks a value (size of {size}: {error})") from error


def replicas(sizing: dict) -> list:
    found = []
    for name, (kind, drain, gate, source, bulk, size, instant) in SIGNAL_PATH.items():
        w, l = finger(sizing, size)
        found.append(Replica(name, kind, drain, gate, source, bulk, w, l, instant))
    return found


# time-step tolerances per bench, from the tolerance study; with ngspice's
# default chgtol the held output moved with the node order of the extraction
TOLERANCES = {"transfer": "trtol=7 chgtol=1e-15",
              "memory":   "trtol=7 chgtol=1e-15",
              "settle":   "trtol=7 chgtol=1e-15",
              "nearby":   "trtol=7 chgtol=1e-15"}


# ===========================================================================
# Saved vectors
# ===========================================================================

VECTOR = re.compile(r"(?<![\w@])(?:[vi]\([^()]*\)|@[\w.]+\[\w+\])")


def with_saves(deck: str) -> str:
    """The deck with a .save of exactly the vectors that its control block
    reads, ahead of the block; ngspice would otherwise keep every node of the
    three extracted stages at every time point."""
    if deck.count("\n.control\n") != 1:
        raise SizingError("the deck has not exactly one .control block")
    head, control = deck.split("\n.control\n")
    if re.search(r"^\.save\b", head, flags=re.MULTILINE | re.IGNORECASE):
        raise SizingError("the deck already has a .save line")
    vectors = sorted(set(VECTOR.findall(control)))
    if not vectors:
        raise SizingError("the control block reads no vector")
    lines = [" ".join(vectors[index:index + 6]) for index in range(0, len(vectors), 6)]
    saves = "\n".join([".save " + lines[0]] + ["+ " + line for line in lines[1:]])
    return f"{head}\n* vectors that the control block reads\n{saves}\n\n.control\n{control}"


def levels_deck(sizing: dict, schedule, name: str, header: str) -> str:
    return with_saves(render("transfer.sp.j2", sizing, header=header, bias=sizing["bias"], name=name,
                  tolerances=TOLERANCES[name],
                  bias_radix=bias_radix(sizing), level_offset=level_offset(sizing),
                  phase1=schedule.phase1, phase2=schedule.phase2, steps=schedule.steps,
                  levels=schedule.samples, stop_ns=schedule.stop_ns, saturation=replicas(sizing)))


def bias_radix(sizing: dict) -> float:
    """Radix the bench bias is set for: the nominal one, scaled by the mirror's
    unit ratio against the ratio it was sized at, as a replica bias would be."""
    try:
        diode, mirror = sizing["mirror"]["diode_units"], sizing["mirror"]["mirror_units"]
        diode_ref, mirror_ref = sizing["bias"]["units_at_radix"]
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"the sizing file lacks a value (mirror units or [bias] units_at_radix: "
                          f"{error})") from error
    for value in (diode, mirror, diode_ref, mirror_ref):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SizingError(f"unit count {value!r} is not a positive whole number")
    return radix(sizing) * (mirror / diode) / (mirror_ref / diode_ref)


def transfer_deck(sizing: dict, header: str = "") -> str:
    return levels_deck(sizing, transfer_schedule(bias_radix(sizing)), "transfer", header)


def memory_deck(sizing: dict, header: str = "") -> str:
    return levels_deck(sizing, memory_schedule(bias_radix(sizing)), "memory", header)


def settle_deck(sizing: dict, netlist_text: str, header: str = "", track_ns: float = 3.5,
                name: str = "settle") -> str:
    schedule = settle_schedule(bias_radix(sizing), track_ns)
    pairs = sorted({(a, b, kind) for _, a, b, kind in stress_pairs(netlist_text)})
    return with_saves(render("settle.sp.j2", sizing, header=header, bias=sizing["bias"], name=name,
                  tolerances=TOLERANCES["settle"],
                  bias_radix=bias_radix(sizing), level_offset=level_offset(sizing),
                  phase1=schedule.phase1, phase2=schedule.phase2, steps=schedule.steps,
                  samples=schedule.samples, stop_ns=schedule.stop_ns, pairs=pairs,
                  track_ns=track_ns, window_ns=DECISION_WINDOW_NS, error_kinds=tuple(ERROR_LEVELS)))


def level_offset(sizing: dict) -> float:
    """Current in uA that the ipre line of the stage benches sinks from npre
    for a preceding input of 0; an input P takes P * I_FS off it."""
    try:
        beta, full_scale = sizing["stage"]["beta"], sizing["stage"]["full_scale_ua"]
    except (KeyError, TypeError) as error:
        raise SizingError(f"the sizing file lacks a value ([stage] {error})") from error
    return bias_radix(sizing) * beta * full_scale + 0.9 * full_scale


def nearby_deck(sizing: dict, header: str = "") -> str:
    schedule = nearby_schedule(bias_radix(sizing))
    offset = level_offset(sizing)
    return with_saves(render("nearby.sp.j2", sizing, header=header, bias=sizing["bias"], name="nearby",
                  tolerances=TOLERANCES["nearby"],
                  bias_radix=bias_radix(sizing),
                  phase1=schedule.phase1, phase2=schedule.phase2, stop_ns=schedule.stop_ns,
                  first_ns=schedule.first_ns, trials=schedule.trials, track_ns=TRACK_NS,
                  low_level=offset - schedule.low_input * sizing["stage"]["full_scale_ua"],
                  level_offset=offset, fold_top=FOLD_TOP, search_low=NEARBY_LOW, search_high=NEARBY_HIGH))
