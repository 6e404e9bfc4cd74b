# ---------------------------------------------------------------------------
# cost.py   CPU cost of the bench runs of the last signoff run
# ---------------------------------------------------------------------------
# Reads every bench run folder under build/signoff/NAME/ (the spec group and
# the planted faults), each holding the deck that signoff ran (run.sp with
# its cells.spice), ngspice's counters (rusage.txt) and the log with the CPU
# line of benches/cpu.py, and writes the cost table doc/cost.rst. It prints
# the sum of the ngspice user times per group, which CI shows.

import re
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
RUNS   = ROOT / "build" / "signoff" / "stage"
TABLE  = ROOT / "doc" / "cost.rst"

CPU_LINE = re.compile(r"^ngspice cpu: user (\d+(?:\.\d*)?) s system (\d+(?:\.\d*)?) s$")

# ngspice's counters that the table needs, by their names in 'rusage all'
COUNTERS = {"equations": "Circuit Equations",
            "timepoints": "Accepted timepoints",
            "rejected": "Rejected timepoints",
            "iterations": "Transient iterations"}

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class CostError(Exception):
    pass


# ===========================================================================
# One run
# ===========================================================================

def read_cpu(log_text: str, where: str = "log") -> tuple:
    """User and system seconds from the single CPU line of benches/cpu.py."""
    found = []
    for line in log_text.splitlines():
        if line.strip().startswith("ngspice cpu:"):
            match = CPU_LINE.match(line.strip())
            if not match:
                raise CostError(f"{where}: unreadable CPU line: {line.strip()}")
            found.append((float(match.group(1)), float(match.group(2))))
    if len(found) != 1:
        raise CostError(f"{where}: {len(found)} CPU lines, expected one")
    return found[0]


def read_rusage(text: str, where: str = "rusage.txt") -> dict:
    values = {}
    for key, name in COUNTERS.items():
        matches = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(matches) != 1:
            raise CostError(f"{where}: '{name}' found {len(matches)} times, expected once")
        try:
            values[key] = float(matches[0])
        except ValueError:
            raise CostError(f"{where}: '{name}' is not a number: {matches[0]}") from None
    for key in COUNTERS:
        if values[key] < 0 or values[key] != int(values[key]):
            raise CostError(f"{where}: '{COUNTERS[key]}' is not a count: {values[key]}")
        values[key] = int(values[key])
    if values["timepoints"] == 0 or values["iterations"] == 0:
        raise CostError(f"{where}: the run has no transient time point")
    return values


# ===========================================================================
# Device instances of a deck
# ===========================================================================

def logical_lines(text: str) -> list:
    lines = []
    in_control = False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        lowered = line.lower()
        if lowered.startswith(".control"):
            in_control = True
        if in_control:
            if lowered.startswith(".endc"):
                in_control = False
            continue
        if line.startswith("+"):
            if not lines:
                raise CostError(f"continuation line with nothing to continue: {raw}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_deck(path: Path, including: tuple = ()) -> list:
    """Logical lines of a deck with its .include files in place (not .lib)."""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"deck not found: {path}")
    if path.resolve() in including:
        raise CostError(f"{path} includes itself")
    lines = []
    for line in logical_lines(path.read_text(errors="replace")):
        if line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            included = Path(name) if Path(name).is_absolute() else path.parent / name
            lines += read_deck(included, including + (path.resolve(),))
        else:
            lines.append(line)
    return lines


def subcircuits(lines: list) -> tuple:
    """The top-level lines and the bodies of the subcircuits, by lower-case name."""
    top, bodies, current = [], {}, None
    for line in lines:
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            if current is not None:
                raise CostError(f"nested .subckt: {line}")
            fields = line.split()
            if len(fields) < 2:
                raise CostError(f"unnamed .subckt: {line}")
            current = fields[1].lower()
            if current in bodies:
                raise CostError(f"subcircuit {current} defined twice")
            bodies[current] = []
        elif lowered.startswith(".ends"):
            if current is None:
                raise CostError(f".ends without .subckt: {line}")
            current = None
        elif current is not None:
            bodies[current].append(line)
        else:
            top.append(line)
    if current is not None:
        raise CostError(f"subcircuit {current} has no .ends")
    return top, bodies


def instance_model(line: str) -> str:
    """Subcircuit or kit device that an X line instantiates."""
    names = [field for field in line.split()[1:] if "=" not in field]
    if len(names) < 2:
        raise CostError(f"unreadable instance line: {line}")
    return names[-1].lower()


def count_devices(deck: Path) -> Counter:
    """Element instances of the flattened deck: kit devices by model name,
    other elements by their SPICE letter (r, c, v, i, e, ...)."""
    top, bodies = subcircuits(read_deck(deck))
    counts: Counter = Counter()

    def walk(lines: list, stack: tuple):
        for line in lines:
            if line.startswith("."):
                continue
            letter = line[0].lower()
            if letter != "x":
                counts[letter] += 1
                continue
            model = instance_model(line)
            if model in bodies:
                if model in stack:
                    raise CostError(f"subcircuit {model} instantiates itself")
                walk(bodies[model], stack + (model,))
            else:
                counts[model] += 1

    walk(top, ())
    return counts


# ===========================================================================
# Run folders
# ===========================================================================

@dataclass
class Run:
    group: str          # "spec" or the fault's name
    bench: str
    corner: str
    transistors: int
    resistors: int
    capacitors: int
    equations: int
    timepoints: int
    rejected: int
    iterations: int
    user_s: float
    system_s: float


def read_run(folder: Path, group: str, bench: str, corner: str) -> Run:
    folder = Path(folder)
    for name in ("run.sp", "run.log", "rusage.txt"):
        if not (folder / name).is_file():
            raise CostError(f"{folder}: {name} is missing")
    user, system = read_cpu((folder / "run.log").read_text(errors="replace"), str(folder / "run.log"))
    counters = read_rusage((folder / "rusage.txt").read_text(errors="replace"), str(folder / "rusage.txt"))
    devices = count_devices(folder / "run.sp")
    return Run(group, bench, corner,
               sum(devices[model] for model in TRANSISTORS), devices["r"],
               devices["c"] + devices["cap_cmim"], counters["equations"], counters["timepoints"],
               counters["rejected"], counters["iterations"], user, system)


def find_runs(base: Path = RUNS) -> list:
    """Every bench run of the last signoff run: spec/BENCH/CORNER and
    faults/FAULT/.../spec/BENCH/CORNER."""
    base = Path(base)
    if not base.is_dir():
        raise CostError(f"no signoff run folder at {base}")
    runs = []
    for deck in sorted(base.rglob("run.sp")):
        folder = deck.parent
        parts = folder.relative_to(base).parts
        if len(parts) < 3 or parts[-3] != "spec":
            raise CostError(f"{folder}: not a bench run folder (spec/BENCH/CORNER)")
        group = "spec" if len(parts) == 3 else parts[1] if parts[0] == "faults" else "/".join(parts[:-3])
        runs.append(read_run(folder, group, parts[-2], parts[-1]))
    if not runs:
        raise CostError(f"no bench run under {base}")
    return runs


# ===========================================================================
# Table
# ===========================================================================

def group_sums(runs: list) -> dict:
    sums: dict = {}
    for run in runs:
        key = "spec" if run.group == "spec" else "faults"
        count, user = sums.get(key, (0, 0.0))
        sums[key] = (count + 1, user + run.user_s)
    return sums


def revision() -> str:
    # The table itself is left out of the check for local changes, as it is
    # written after the run, and so are files that git does not track.
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                  f":!{TABLE.relative_to(ROOT)}"],
                                 cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{head} with local changes" if changes else head


def heading(title: str, mark: str) -> list:
    return [title, mark * len(title)]


def rst_table(header: list, rows: list) -> list:
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def render(runs: list, source: str) -> str:
    spec = [run for run in runs if run.group == "spec"]
    benches = sorted({run.bench for run in spec})
    corners = sorted({run.corner for run in spec}, key=lambda name: (name != "tt", name))
    lines = ["..",
             "   Generated by 'make costs' (hubradix/cost.py) from the bench run folders of",
             "   the last signoff run; do not edit.",
             "",
             *heading("Cost of the sign-off benches", "="),
             "",
             f"Read from {source} and written at revision {revision()}.",
             "The run folders do not record the revision that ran them, so the two",
             "differ where the table was written after a later commit (in CI they",
             "are the same). CPU is the user time of each ngspice process",
             "(benches/cpu.py), and the counters are ngspice's 'rusage all' of the",
             "same run. Transistors, resistors and capacitors are the element",
             "instances of the flattened deck, with all three stages and the bench's",
             "own elements.",
             "",
             *heading("At tt on the extracted netlist", "-"),
             ""]
    rows = []
    for bench in benches:
        tt = [run for run in spec if run.bench == bench and run.corner == "tt"]
        if len(tt) != 1:
            raise CostError(f"bench {bench}: {len(tt)} runs at tt in the spec group, expected one")
        run = tt[0]
        rows.append([bench, run.transistors, run.resistors, run.capacitors, run.equations, run.timepoints,
                     run.rejected, run.iterations, f"{run.user_s:.0f}"])
    lines += rst_table(["bench", "transistors", "resistors", "capacitors", "equations", "time points",
                        "rejected", "iterations", "CPU s"], rows)
    lines += ["", *heading("CPU seconds at every corner", "-"), ""]
    rows = []
    for bench in benches:
        row = [bench]
        for corner in corners:
            found = [run.user_s for run in spec if run.bench == bench and run.corner == corner]
            row.append(f"{found[0]:.0f}" if len(found) == 1 else "-")
        rows.append(row)
    lines += rst_table(["bench"] + corners, rows)
    lines += ["", *heading("Groups", "-"), ""]
    rows = []
    for group in sorted({run.group for run in runs}, key=lambda name: (name != "spec", name)):
        members = [run for run in runs if run.group == group]
        runs_of = ", ".join(f"{bench} x {sum(1 for run in members if run.bench == bench)}"
                            for bench in sorted({run.bench for run in members}))
        rows.append([group, runs_of, f"{sum(run.user_s for run in members) / 60:.1f}"])
    total = sum(run.user_s for run in runs) / 60
    rows.append(["all", f"{len(runs)} runs", f"{total:.1f}"])
    lines += rst_table(["group", "bench runs", "CPU min"], rows)
    return "\n".join(lines) + "\n"


def main(argv: list) -> int:
    base = Path(argv[0]) if argv else RUNS
    try:
        runs = find_runs(base)
        text = render(runs, str(base.relative_to(ROOT)) if base.is_relative_to(ROOT) else str(base))
    except CostError as error:
        print(f"costs: {error}", file=sys.stderr)
        return 1
    TABLE.write_text(text)
    sums = group_sums(runs)
    for key in ("spec", "faults"):
        count, user = sums.get(key, (0, 0.0))
        print(f"ngspice user time, {key} group: {count} runs, {user / 60:.1f} CPU-min")
    total = sum(user for _, user in sums.values())
    print(f"ngspice user time, spec and faults: {total / 60:.1f} CPU-min")
    print(f"wrote {TABLE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
