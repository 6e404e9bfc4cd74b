# ---------------------------------------------------------------------------
# test_cost.py   cost table of the bench runs
# ---------------------------------------------------------------------------

import resource
import shutil
from pathlib import Path

import pytest

from hubradix import cost, kit
from hubradix.cost import CostError

CASES = Path(__file__).parent / "cases"

RUSAGE_CASE = CASES / "rusage_transfer_tt.txt"
CPU_LINE    = "ngspice cpu: user 382.41 s system 1.07 s"

# a small deck: two subcircuit levels, an include and kit devices
INCLUDED = """* included cells
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
c1 y vss 1f
.ends
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
r1 m vss 1e12
.ends
"""

DECK = """* three buffers
.include cells.spice
vdd vdd 0 1.2
vin a 0 0
x1 a b vdd 0 buf
x2 b c vdd 0 buf
x3 c d vdd 0 inv
c2 d 0 2f
xcap d 0 cap_cmim w=2u l=2u
.control
* a control line that looks like an element is not counted
x9 a b c
.endc
.end
"""


def write_deck(folder: Path, deck: str = DECK, cells: str = INCLUDED) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    return folder / "run.sp"


def write_run(folder: Path, user: float = 100.0):
    write_deck(folder)
    (folder / "run.log").write_text(f"some output\nngspice cpu: user {user:.2f} s system 0.50 s\n")
    shutil.copy(RUSAGE_CASE, folder / "rusage.txt")


# ===========================================================================
# CPU line
# ===========================================================================

def test_cpu_line_read():
    assert cost.read_cpu(f"x\n{CPU_LINE}\ny\n") == (382.41, 1.07)


@pytest.mark.parametrize("text", ["no line here\n", f"{CPU_LINE}\n{CPU_LINE}\n"])
def test_cpu_line_missing_or_repeated_fails(text):
    with pytest.raises(CostError, match="CPU lines, expected one"):
        cost.read_cpu(text)


@pytest.mark.parametrize("line", ["ngspice cpu: user 3x2 s system 1 s", "ngspice cpu: no ngspice process above this one",
                                  "ngspice cpu: user 382.41 s"])
def test_cpu_line_garbled_fails(line):
    with pytest.raises(CostError, match="unreadable CPU line"):
        cost.read_cpu(line + "\n")


# ===========================================================================
# ngspice counters
# ===========================================================================

def test_rusage_case_read():
    values = cost.read_rusage(RUSAGE_CASE.read_text())
    assert values["timepoints"] > 1000 and values["iterations"] > values["timepoints"]


@pytest.mark.parametrize("name", list(cost.COUNTERS.values()))
def test_rusage_missing_counter_fails(name):
    text = "\n".join(line for line in RUSAGE_CASE.read_text().splitlines() if not line.startswith(name + " ="))
    with pytest.raises(CostError, match="found 0 times"):
        cost.read_rusage(text)


def test_rusage_repeated_counter_fails():
    text = RUSAGE_CASE.read_text() + "Accepted timepoints = 12\n"
    with pytest.raises(CostError, match="found 2 times"):
        cost.read_rusage(text)


@pytest.mark.parametrize("value, message", [("12x", "not a number"), ("12.5", "not a count"), ("0", "no transient")])
def test_rusage_garbled_counter_fails(value, message):
    text = "\n".join(f"Accepted timepoints = {value}" if line.startswith("Accepted timepoints =") else line
                     for line in RUSAGE_CASE.read_text().splitlines())
    with pytest.raises(CostError, match=message):
        cost.read_rusage(text)


# ===========================================================================
# Device instances
# ===========================================================================

def test_devices_counted_by_hand(tmp_path):
    # by hand: an inverter has 2 transistors and 1 capacitor, a buffer two
    # inverters and 1 resistor; two buffers and one inverter give
    # 10 transistors, 5 + 1 capacitors and a cap_cmim, 2 resistors, 1 source
    counts = cost.count_devices(write_deck(tmp_path))
    assert counts["sg13_lv_pmos"] + counts["sg13_lv_nmos"] == 10
    assert counts["c"] == 6 and counts["cap_cmim"] == 1
    assert counts["r"] == 2 and counts["v"] == 2


def test_devices_continuation_line(tmp_path):
    deck = DECK.replace("x3 c d vdd 0 inv", "x3 c d\n+ vdd 0 inv")
    counts = cost.count_devices(write_deck(tmp_path, deck))
    assert counts["sg13_lv_pmos"] == 5


@pytest.mark.parametrize("cells, message", [
    (INCLUDED.replace(".subckt buf a y vdd vss", ".subckt buf a y vdd vss\nx0 a y vdd vss buf"), "instantiates itself"),
    (INCLUDED.replace(".ends\n.subckt buf", ".subckt buf"), "nested"),
    (INCLUDED + ".ends\n", ".ends without"),
    (INCLUDED + INCLUDED, "defined twice"),
    (INCLUDED.rsplit(".ends", 1)[0], "has no .ends"),
])
def test_devices_garbled_netlist_fails(tmp_path, cells, message):
    with pytest.raises(CostError, match=message):
        cost.count_devices(write_deck(tmp_path, cells=cells))


def test_devices_missing_include_fails(tmp_path):
    deck = write_deck(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(CostError, match="deck not found"):
        cost.count_devices(deck)


def test_devices_include_cycle_fails(tmp_path):
    deck = write_deck(tmp_path, cells=".include cells.spice\n" + INCLUDED)
    with pytest.raises(CostError, match="includes itself"):
        cost.count_devices(deck)


def test_devices_unreadable_instance_fails(tmp_path):
    with pytest.raises(CostError, match="unreadable instance"):
        cost.count_devices(write_deck(tmp_path, DECK.replace("x3 c d vdd 0 inv", "x3 w=1")))


# ===========================================================================
# Run folders and the table
# ===========================================================================

def test_runs_found_and_summed(tmp_path):
    base = tmp_path / "stage"
    write_run(base / "spec" / "transfer" / "tt", 300.0)
    write_run(base / "spec" / "transfer" / "ss_hot", 420.0)
    write_run(base / "spec" / "settle" / "tt", 240.0)
    write_run(base / "faults" / "mirror_wide" / "spec" / "transfer" / "tt", 310.0)
    runs = cost.find_runs(base)
    assert {(run.group, run.bench, run.corner) for run in runs} == {
        ("spec", "transfer", "tt"), ("spec", "transfer", "ss_hot"), ("spec", "settle", "tt"),
        ("mirror_wide", "transfer", "tt")}
    sums = cost.group_sums(runs)
    assert sums["spec"] == (3, 960.0) and sums["faults"] == (1, 310.0)
    text = cost.render(runs, "stage")
    assert "Generated by 'make costs'" in text
    assert "21.2" in text                    # all: (960 + 310) / 60 CPU-min


@pytest.mark.parametrize("missing", ["run.log", "rusage.txt"])
def test_run_with_missing_file_fails(tmp_path, missing):
    folder = tmp_path / "stage" / "spec" / "transfer" / "tt"
    write_run(folder)
    (folder / missing).unlink()
    with pytest.raises(CostError, match=f"{missing} is missing"):
        cost.find_runs(tmp_path / "stage")


def test_no_runs_fails(tmp_path):
    (tmp_path / "stage").mkdir()
    with pytest.raises(CostError, match="no bench run"):
        cost.find_runs(tmp_path / "stage")
    with pytest.raises(CostError, match="no signoff run folder"):
        cost.find_runs(tmp_path / "absent")


def test_stray_deck_fails(tmp_path):
    write_run(tmp_path / "stage" / "spec" / "transfer" / "tt")
    write_deck(tmp_path / "stage" / "odd")
    with pytest.raises(CostError, match="not a bench run folder"):
        cost.find_runs(tmp_path / "stage")


def test_table_needs_tt_run(tmp_path):
    write_run(tmp_path / "stage" / "spec" / "transfer" / "ss_hot")
    with pytest.raises(CostError, match="0 runs at tt"):
        cost.render(cost.find_runs(tmp_path / "stage"), "stage")


# ===========================================================================
# Second measurement: a real ngspice run
# ===========================================================================

BUSY_DECK = """* rc ladder, long enough for a CPU time that can be read
v1 in 0 pulse(0 1 0 1n 1n 5n 10n)
{ladder}
.tran 0.01n 1500n
.control
run
meas tran vlast find v(n40) at=1000n
rusage all > rusage.txt
shell python3 $ROOT/benches/cpu.py
.endc
.end
"""


def test_cost_lines_against_a_second_reading(tmp_path):
    # CPU: benches/cpu.py against the user time of the finished ngspice and
    # its children seen by this process; time points: rusage against the
    # number of rows that ngspice wrote
    ladder = "\n".join(f"r{k} {'in' if k == 0 else f'n{k - 1}'} n{k} 1k\nc{k} n{k} 0 10f" for k in range(41))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    kit.run_ngspice(BUSY_DECK.format(ladder=ladder), tmp_path / "run")
    children = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = (tmp_path / "run" / "run.log").read_text()
    user, _ = cost.read_cpu(log)
    assert children > 0.5
    assert 0.8 * children < user <= children + 0.02
    values = cost.read_rusage((tmp_path / "run" / "rusage.txt").read_text())
    rows = int(log.split("No. of Data Rows :")[1].split()[0])
    assert values["timepoints"] == rows
    # by hand: nodes in and n0 to n40, the branch of v1 and the ground row
    # that ngspice counts too; a linear circuit takes two Newton iterations a
    # time point, the second to confirm
    assert values["equations"] == 44
    assert values["iterations"] == pytest.approx(2 * (values["timepoints"] + values["rejected"]), rel=0.01)
