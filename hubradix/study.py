# ---------------------------------------------------------------------------
# study.py   tolerance study of the bench decks that signoff ran
# ---------------------------------------------------------------------------
# Reruns a bench deck of a signoff run folder (build/signoff/stage/spec/
# BENCH/CORNER, the deck with its extracted cells) with other simulator
# options, or with the element lines of the extracted cells in another
# order (a second node order of the same extraction), and prints the bench's
# figures with the CPU time of each run. Not part of the flow: the results
# are reported in "hub-radix sign-off cost and simulator tolerances".
#
#   python -m hubradix.study BENCH:CORNER:NAME:OPTIONS[:ORDER[:NEIGHBOURS]] ... [-j N]
#   python -m hubradix.study --report
#
# Each run has its own folder under build/study/ with the kit's .spiceinit
# (one thread), PDK=ihp-sg13g2 and a fixed seed from the deck.

import argparse
import json
import tomllib
import os
import random
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import cost
from .kit import KIT, pdk_root, spiceinit_path

ROOT   = cost.ROOT
SOURCE = ROOT / "build" / "signoff" / "stage" / "spec"
STUDY  = ROOT / "build" / "study"

OPTION_LINE = re.compile(r"^\.option klu .*$", re.MULTILINE)


class StudyError(Exception):
    pass


def with_options(deck: str, options: str) -> str:
    if len(OPTION_LINE.findall(deck)) != 1:
        raise StudyError("the deck has not exactly one '.option klu' line")
    return OPTION_LINE.sub(f".option klu {options}", deck)


def reordered(cells: str, seed: int) -> str:
    """The same netlist with the element lines of every subcircuit shuffled
    (continuation lines stay with their element), so that the simulator
    numbers the nodes in another order."""
    out, body, inside = [], [], False
    for line in cells.splitlines():
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside, body = True, []
            out.append(line)
        elif lowered.startswith(".ends"):
            random.Random(seed).shuffle(body)
            out += [part for element in body for part in element]
            out.append(line)
            inside = False
        elif inside and line.startswith("+") and body:
            body[-1].append(line)
        elif inside and line.strip() and not line.startswith("*"):
            body.append([line])
        else:
            out.append(line)
    if inside:
        raise StudyError("a subcircuit has no .ends")
    return "\n".join(out) + "\n"


def with_neighbours(deck: str, which: str, schematic: str) -> str:
    """The deck with the preceding and load stages ('both') or the load
    stage alone ('load') on the schematic netlist, as cm_stage_nb."""
    names = {"both": ("xpre", "xload"), "load": ("xload",)}[which]
    lines = deck.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0] in names:
            if fields[-1] != "cm_stage":
                raise StudyError(f"unexpected neighbour line: {line}")
            lines[index] = line.rsplit("cm_stage", 1)[0] + "cm_stage_nb"
    body = schematic.replace(".subckt cm_stage ", ".subckt cm_stage_nb ")
    if body.count(".subckt cm_stage_nb ") != 1:
        raise StudyError("the schematic netlist has not one .subckt cm_stage")
    at = next(index for index, line in enumerate(lines) if line.startswith(".include cells.spice"))
    return "\n".join(lines[:at + 1] + body.splitlines() + lines[at + 1:]) + "\n"


def prepare(bench: str, corner: str, name: str, options: str, order: int, neighbours: str = "") -> Path:
    source = SOURCE / bench / corner
    for file in ("run.sp", "cells.spice"):
        if not (source / file).is_file():
            raise StudyError(f"{source / file} is missing: run signoff first")
    folder = STUDY / bench / corner / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = with_options((source / "run.sp").read_text(), options)
    if neighbours:
        deck = with_neighbours(deck, neighbours, (ROOT / "build" / "views" / "cm_stage.spice").read_text())
    (folder / "run.sp").write_text(deck)
    cells = (source / "cells.spice").read_text()
    (folder / "cells.spice").write_text(reordered(cells, order) if order else cells)
    (folder / ".spiceinit").write_text(spiceinit_path().read_text().rstrip("\n") + "\nset num_threads=1\n")
    return folder


def run(job: tuple) -> dict:
    bench, corner, name, options, order, neighbours = job
    folder = prepare(bench, corner, name, options, order, neighbours)
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1", ROOT=str(ROOT),
                       SIGNOFF_DIR=str(folder))
    with (folder / "run.log").open("w") as log:
        # line-buffered as signoff runs it, so that the CPU line of
        # benches/cpu.py stands on a line of its own
        subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                       stdin=subprocess.DEVNULL,
                       stdout=log, stderr=subprocess.STDOUT, check=False)
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)
    result = {"bench": bench, "corner": corner, "name": name, "options": options, "order": order,
              "neighbours": neighbours}
    try:
        result["cpu_s"] = cost.read_cpu((folder / "run.log").read_text(errors="replace"))[0]
        result.update(cost.read_rusage((folder / "rusage.txt").read_text()))
    except (OSError, cost.CostError) as error:
        result["error"] = str(error)
    if post.returncode:
        result["error"] = post.stderr.strip() or "post script failed"
    try:
        result["figures"] = read_figures(post.stdout)
    except StudyError as error:
        result["error"], result["figures"] = str(error), {}
    return result


# ===========================================================================
# Comparison against the signoff run
# ===========================================================================

def row_limits(config: Path = ROOT / "signoff" / "stage.toml") -> dict:
    """figure -> (min, max) of every row of the configuration and its include."""
    limits = {}
    paths = [Path(config)]
    while paths:
        path = paths.pop()
        data = tomllib.loads(path.read_text())
        if "include" in data:
            paths.append(ROOT / data["include"])
        for row in data.get("spec", []):
            if row.get("stretch") or "samples" in row:
                continue
            figure = row["figure"].split(".", 1)[1]
            limits[figure] = (row.get("min"), row.get("max"))
    return limits


def margin(value: float, low, high) -> float:
    """Distance to the nearer limit, negative where the value is outside."""
    distances = [value - low] if low is not None else []
    distances += [high - value] if high is not None else []
    if not distances:
        raise StudyError("a row without a limit")
    return min(distances)


def read_figures(text: str) -> dict:
    figures = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        name, value = (part.strip() for part in line.split("=", 1))
        try:
            figures[name] = float(value)
        except ValueError:
            raise StudyError(f"unreadable figure line: {line}") from None
    return figures


def compare(figures: dict, reference: dict, limits: dict) -> list:
    """(figure, reference, value, change, a tenth of the margin, kept) for
    every figure of the reference that has a row; a figure missing from the
    run is not kept."""
    rows = []
    for name, value in reference.items():
        if name not in limits:
            continue
        tenth = abs(margin(value, *limits[name])) / 10
        if name not in figures:
            rows.append((name, value, None, None, tenth, False))
            continue
        change = figures[name] - value
        rows.append((name, value, figures[name], change, tenth, abs(change) < tenth))
    return rows


def report(results: Path = STUDY / "results.jsonl") -> int:
    if not results.is_file():
        raise StudyError(f"no study results at {results}")
    limits = row_limits()
    for line in results.read_text().splitlines():
        result = json.loads(line)
        base = SOURCE / result["bench"] / result["corner"]
        reference = read_figures((base / "post.log").read_text())
        cpu = cost.read_cpu((base / "run.log").read_text())[0]
        rows = compare(result["figures"], reference, limits)
        verdict = "error: " + result["error"] if "error" in result else \
            "kept" if all(row[5] for row in rows) else "not kept"
        shown = f"{result['cpu_s']:6.0f} s" if "cpu_s" in result else "unread"
        print(f"{result['bench']:8s} {result['corner']:7s} {result['name']:7s} cpu {shown} "
              f"(reference {cpu:.0f} s) {verdict}")
        for name, value, new, change, tenth, kept in rows:
            shown = "missing" if new is None else f"{change:+.5g}"
            print(f"    {name:18s} {value:10.5g} {shown:>12s}  tenth {tenth:.4g} {'' if kept else ' <- moved'}")
    return 0


def main(argv: list) -> int:
    global SOURCE
    if argv[:1] == ["--source"] and len(argv) > 2:
        SOURCE, argv = Path(argv[1]).resolve(), argv[2:]
    if argv == ["--report"]:
        try:
            return report()
        except (OSError, StudyError, cost.CostError) as error:
            print(f"study: {error}", file=sys.stderr)
            return 1
    parser = argparse.ArgumentParser(prog="python -m hubradix.study")
    parser.add_argument("jobs", nargs="+", help="BENCH:CORNER:NAME:OPTIONS[:ORDER[:NEIGHBOURS]] per run")
    parser.add_argument("-j", type=int, default=1, help="runs at once")
    args = parser.parse_args(argv)
    jobs = []
    for text in args.jobs:
        parts = text.split(":")
        if len(parts) not in (4, 5, 6) or (len(parts) == 6 and parts[5] not in ("both", "load")):
            print(f"study: unreadable job '{text}'", file=sys.stderr)
            return 2
        parts += [""] * (6 - len(parts))
        jobs.append((parts[0], parts[1], parts[2], parts[3], int(parts[4] or 0), parts[5]))
    results = STUDY / "results.jsonl"
    STUDY.mkdir(parents=True, exist_ok=True)
    with ProcessPoolExecutor(max_workers=args.j) as pool:
        for result in pool.map(run, jobs):
            with results.open("a") as handle:
                handle.write(json.dumps(result) + "\n")
            print(json.dumps(result), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
