# ---------------------------------------------------------------------------
# test_measure.py   transfer, memory and settle figures from bench data
# ---------------------------------------------------------------------------

import ast
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from hubradix import measure
from hubradix.measure import (BIAS_LINES, BenchDataError, DECISION_KINDS, DECISION_WINDOW_NS, DRIFT_LIMIT_V,
                              LOGIC_MARGIN, LONG_NS, LSB_LEVELS, MEMORY_KINDS, MIN_POINTS_HALF, MS_ON_LIMIT_V,
                              NEARBY_HIGH, NEARBY_KINDS, NEARBY_LOW, NEARBY_MATCH, NEARBY_TRIALS, SAT_DEVICES,
                              SETTLE_KINDS, STATIC_INPUTS, TRANSFER_KINDS, memory_figures, nearby_figures,
                              settle_figures, transfer_figures)

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

TRANSFER_CASE = CASES / "transfer_ext_tt.dat"
MEMORY_CASE   = CASES / "memory_ext_tt.dat"
SETTLE_CASE   = CASES / "settle_tt.dat"
DOUT_CASE     = CASES / "settle_tt_dout.dat"
NEARBY_CASE   = CASES / "nearby_ss_cold.dat"

# synthetic stage
FULL_SCALE = 160e-6
VDD        = 1.2
LSB        = FULL_SCALE / LSB_LEVELS
SLOPE      = 1.6
INTERCEPTS = {0: 6.4e-4, 1: 4.96e-4}
# replica VDS (negative for a PMOS) and VDSAT: 100 mV of margin everywhere
SAT_VDS    = 0.3
SAT_VDSAT  = 0.2
# start and end voltage of every bias line, in BIAS_LINES order
STILL      = (0.65, 0.65, 0.72, 0.72, 0.65, 0.65, 0.36, 0.36, 0.59, 0.59)
LOW, HIGH  = 8e-8, 1.2

FIT_INPUTS       = [round(0.05 + 0.06 * k, 4) for k in range(16)]
ALTERNATE_INPUTS = [0.3, 0.7] * 2 + [0.0, 1.0] * 2
STATIC_PAIRS     = {0: (0.0, 0.3), 1: (0.7, 1.0)}
TRANSFER_LEVELS  = [("fit", x) for x in FIT_INPUTS]
MEMORY_LEVELS    = [("static", x) for x in STATIC_INPUTS] + [("alternate", x) for x in ALTERNATE_INPUTS]
COLUMNS          = ("current_in", "current_out", "dout", "g1", "g2", "nd", "held_g2", "nm",
                    "node_out", "nf", "supply")

BENCHES = {"transfer": (transfer_figures, TRANSFER_LEVELS),
           "memory":   (memory_figures, MEMORY_LEVELS)}

# just past and just inside a limit
STEP = 1e-6


# ===========================================================================
# Level data builders
# ===========================================================================

def number_text(value) -> str:
    return value if isinstance(value, str) else repr(float(value))


def on_line(current_in: float, half: int, slopes: dict = None) -> float:
    # output current, the negative of the current into the iout pin
    slope = SLOPE if slopes is None else slopes[half]
    return slope * current_in + INTERCEPTS[half]


def input_current(x: float) -> float:
    return -300e-6 + x * FULL_SCALE


def synthetic_level(kind: str, x: float, split: float = 0.5, slopes: dict = None, **fields) -> dict:
    half = int(x >= split)
    current_in = input_current(x)
    level = {"kind": kind, "x": x, "half": half,
             "current_in": current_in, "current_out": -on_line(current_in, half, slopes),
             "dout": HIGH if half else LOW,
             "g1": 0.56 + 0.1 * x, "nd": 0.27 - 0.07 * x, "held_g2": 0.55 + 0.1 * x,
             "node_out": 0.6, "nf": 0.914, "supply": -565e-6}
    level["g2"] = level["g1"]
    level["nm"] = level["nd"] + 0.002
    level.update(fields)
    return level


def good_levels(split: float = 0.5, kinds: list = TRANSFER_LEVELS, slopes: dict = None) -> list:
    return [synthetic_level(kind, x, split, slopes) for kind, x in kinds]


def memory_levels(slopes: dict = None) -> list:
    return good_levels(kinds=MEMORY_LEVELS, slopes=slopes)


def bench_levels(bench: str) -> list:
    return good_levels(kinds=BENCHES[bench][1])


def level_line(level: dict) -> str:
    values = " ".join(number_text(level[column]) for column in COLUMNS)
    return f"level {level['kind']} {number_text(level['x'])} {values}"


def sat_lines(count: int, changes: dict = None) -> list:
    """changes: (level index, device) to (vds, vdsat), or to None to drop the line."""
    lines = []
    for index in range(count):
        for device, kind in SAT_DEVICES.items():
            values = (SAT_VDS if kind == "nmos" else -SAT_VDS, SAT_VDSAT)
            values = (changes or {}).get((index, device), values)
            if values is not None:
                lines.append(f"sat {index} {device} {kind} {number_text(values[0])} {number_text(values[1])}")
    return lines


def bench_text(levels: list, stage=(FULL_SCALE, VDD), end: bool = True, extra: list = (),
               drift=STILL, sat: dict = None) -> str:
    lines = []
    for key, values in (("stage", stage), ("drift", drift)):
        if values is not None:
            lines.append(" ".join([key] + [number_text(value) for value in values]))
    lines += [level_line(level) for level in levels]
    lines += sat_lines(len(levels), sat)
    if end:
        lines.append("end")
    lines += list(extra)
    return "\n".join(lines) + "\n"


def changed(levels: list, index: int, **fields) -> list:
    levels = [dict(level) for level in levels]
    levels[index].update(fields)
    return levels


def index_of(levels: list, kind: str, x: float = None, occurrence: int = 0) -> int:
    found = [i for i, level in enumerate(levels) if level["kind"] == kind and (x is None or level["x"] == x)]
    return found[occurrence]


def raise_output(level: dict, amount: float):
    level["current_out"] -= amount


# ===========================================================================
# Independent references
# ===========================================================================

def read_levels(text: str) -> list:
    levels = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "level":
            values = [float(field) for field in fields[3:]]
            level = dict(zip(COLUMNS, values), kind=fields[1], x=float(fields[2]))
            level["half"] = int(level["dout"] > VDD / 2)
            levels.append(level)
    return levels


def full_scale_of(text: str) -> float:
    return next(float(line.split()[1]) for line in text.splitlines() if line.startswith("stage "))


def numpy_fit(levels: list) -> tuple:
    # currents in uA for conditioning; one slope, one intercept per decision
    fit = [level for level in levels if level["kind"] == "fit"]
    matrix = np.array([[1e6 * level["current_in"], level["half"] == 0, level["half"] == 1]
                       for level in fit], dtype=float)
    target = np.array([-1e6 * level["current_out"] for level in fit])
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residuals = 1e-6 * (target - matrix @ solution)
    intercepts = {0: 1e-6 * solution[1], 1: 1e-6 * solution[2]}
    return solution[0], intercepts, residuals


def memory_by_hand(levels: list, full_scale: float) -> float:
    """Worst alternating output off the line through the two static levels of
    its half, referred to the input in LSB."""
    statics = {level["x"]: level for level in levels if level["kind"] == "static"}
    worst = 0.0
    for level in levels:
        if level["kind"] != "alternate":
            continue
        pair = [statics[x] for x in STATIC_PAIRS[level["half"]]]
        slope, intercept = np.polyfit([1e6 * point["current_in"] for point in pair],
                                      [-1e6 * point["current_out"] for point in pair], 1)
        off_line = -1e6 * level["current_out"] - (slope * 1e6 * level["current_in"] + intercept)
        worst = max(worst, abs(off_line) / slope / (1e6 * full_scale / LSB_LEVELS))
    return worst


def bump_response(levels: list, bumped: int, bump: float) -> tuple:
    """Slope and residuals after a bump on one fit point of an exact line.

    Leverage form of the common-slope fit: the bumped point keeps
    bump * (1 - 1/n - (x_j - m)^2 / Sxx) of its bump."""
    fit = [level for level in levels if level["kind"] == "fit"]
    means, counts = {}, {}
    for half in (0, 1):
        inputs = [level["current_in"] for level in fit if level["half"] == half]
        means[half], counts[half] = sum(inputs) / len(inputs), len(inputs)
    spread = sum((level["current_in"] - means[level["half"]]) ** 2 for level in fit)

    target = levels[bumped]
    offset = target["current_in"] - means[target["half"]]
    slope = SLOPE + bump * offset / spread
    residuals = []
    for level in fit:
        share = (level["current_in"] - means[level["half"]]) * offset / spread
        if level["half"] == target["half"]:
            share += 1 / counts[level["half"]]
        residuals.append(bump * ((level is target) - share))
    return slope, residuals


# ===========================================================================
# Limits and level kinds
# ===========================================================================

def test_limits_are_the_intended_values():
    assert MS_ON_LIMIT_V == 0.002
    assert DRIFT_LIMIT_V == 0.001
    assert BIAS_LINES == ("vbf", "vbr", "vbc", "vbp", "vth")
    assert MIN_POINTS_HALF == 3
    assert TRANSFER_KINDS == {"fit": 16}
    assert MEMORY_KINDS == {"static": 4, "alternate": 8}
    assert sorted(STATIC_INPUTS) == [0.0, 0.3, 0.7, 1.0]


# ===========================================================================
# Transfer figures
# ===========================================================================

def test_transfer_run_gives_every_figure():
    figures = transfer_figures(TRANSFER_CASE.read_text())
    assert set(figures) == {"gain", "nonlin_pct", "idd_ma", "drain_match_mv", "sat_margin_mv"} | {
        f"sat_{device.lower()}_mv" for device in SAT_DEVICES}
    assert all(math.isfinite(value) for value in figures.values())


def test_transfer_run_agrees_with_numpy_fit():
    text = TRANSFER_CASE.read_text()
    figures = transfer_figures(text)
    levels = read_levels(text)
    slope, _, residuals = numpy_fit(levels)

    assert figures["gain"] == pytest.approx(slope, rel=0, abs=1e-9)
    assert figures["nonlin_pct"] == pytest.approx(100 * max(abs(residuals)) / full_scale_of(text),
                                                  rel=0, abs=1e-9)
    supply = max(-level["supply"] for level in levels)
    assert figures["idd_ma"] == pytest.approx(1e3 * supply, rel=1e-12)
    check_operating_figures(figures, text, levels)


def read_margins(text: str) -> dict:
    # VDS - VDSAT of every 'sat' line, a PMOS reading its VDS with the sign turned
    margins = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "sat":
            vds, vdsat = float(fields[4]), float(fields[5])
            margins.setdefault(fields[2], []).append(1e3 * ((vds if fields[3] == "nmos" else -vds) - vdsat))
    return margins


def check_operating_figures(figures: dict, text: str, levels: list):
    margins = read_margins(text)
    assert sorted(margins) == sorted(SAT_DEVICES)
    assert all(len(values) == len(levels) for values in margins.values())
    assert figures["sat_margin_mv"] == pytest.approx(min(min(values) for values in margins.values()),
                                                     abs=1e-9)
    assert figures["sat_mrc_mv"] == pytest.approx(min(margins["MRC"]), abs=1e-9)
    assert figures["drain_match_mv"] == pytest.approx(
        1e3 * max(abs(level["nm"] - level["nd"]) for level in levels), abs=1e-9)


def test_exact_line_gives_its_slope_and_no_error():
    figures = transfer_figures(bench_text(good_levels()))
    assert figures["gain"] == pytest.approx(SLOPE, rel=0, abs=1e-9)
    assert figures["nonlin_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["idd_ma"] == pytest.approx(0.565, rel=1e-12)


@pytest.mark.parametrize("bump", [2e-6, -2e-6])
@pytest.mark.parametrize("position", [2, 13])
def test_bump_on_one_point_is_the_nonlinearity(bump, position):
    levels = good_levels()
    raise_output(levels[position], bump)
    slope, residuals = bump_response(levels, position, bump)

    figures = transfer_figures(bench_text(levels))
    assert figures["gain"] == pytest.approx(slope, rel=0, abs=1e-9)
    assert slope != pytest.approx(SLOPE, abs=1e-4)
    assert max(residuals, key=abs) == pytest.approx(residuals[position])
    assert figures["nonlin_pct"] == pytest.approx(100 * abs(residuals[position]) / FULL_SCALE,
                                                  rel=0, abs=1e-9)


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_nonlinearity_is_the_largest_residual(order):
    levels = good_levels()
    bumps = {1: 1e-6, 14: -3e-6} if order == "larger last" else {1: -3e-6, 14: 1e-6}
    for position, bump in bumps.items():
        raise_output(levels[position], bump)
    _, _, residuals = numpy_fit(levels)
    figures = transfer_figures(bench_text(levels))
    assert figures["nonlin_pct"] == pytest.approx(100 * max(abs(residuals)) / FULL_SCALE, rel=0, abs=1e-9)


@pytest.mark.parametrize("order", ["largest first", "largest last"])
def test_supply_is_the_largest_current(order):
    levels = good_levels()
    index = 0 if order == "largest first" else len(levels) - 1
    levels[index]["supply"] = -700e-6
    levels[5]["supply"] = -600e-6
    assert transfer_figures(bench_text(levels))["idd_ma"] == pytest.approx(0.7, rel=1e-12)


def test_supply_of_wrong_sign_fails():
    levels = [dict(level, supply=565e-6) for level in good_levels()]
    with pytest.raises(BenchDataError, match="not drawn from vdd"):
        transfer_figures(bench_text(levels))


@pytest.mark.parametrize("supply, fails", [(0.0, True), (-1e-9, False)])
def test_one_level_without_supply_current(supply, fails):
    text = bench_text(changed(good_levels(), 7, supply=supply))
    if fails:
        with pytest.raises(BenchDataError, match="not drawn from vdd"):
            transfer_figures(text)
    else:
        assert transfer_figures(text)["idd_ma"] == pytest.approx(0.565, rel=1e-12)


def test_falling_transfer_fails():
    levels = [dict(level, current_out=-level["current_out"]) for level in good_levels()]
    with pytest.raises(BenchDataError, match="not positive"):
        transfer_figures(bench_text(levels))


# splits that leave MIN_POINTS_HALF - 1 or MIN_POINTS_HALF fit points in one half
SPLITS = {"low half short": (0.15, 0.2), "high half short": (0.85, 0.8)}


@pytest.mark.parametrize("half", SPLITS)
def test_too_few_fit_points_in_one_half_fail(half):
    with pytest.raises(BenchDataError, match="fit points"):
        transfer_figures(bench_text(good_levels(split=SPLITS[half][0])))


@pytest.mark.parametrize("half", SPLITS)
def test_minimum_fit_points_in_one_half_pass(half):
    transfer_figures(bench_text(good_levels(split=SPLITS[half][1])))


# ===========================================================================
# Memory figure
# ===========================================================================

def test_memory_run_gives_its_figure():
    figures = memory_figures(MEMORY_CASE.read_text())
    assert set(figures) == {"memory_lsb", "drain_match_mv", "sat_margin_mv"} | {
        f"sat_{device.lower()}_mv" for device in SAT_DEVICES}
    assert math.isfinite(figures["memory_lsb"]) and figures["memory_lsb"] > 0


def test_memory_run_agrees_with_hand_formula():
    text = MEMORY_CASE.read_text()
    expected = memory_by_hand(read_levels(text), full_scale_of(text))
    figures = memory_figures(text)
    assert figures["memory_lsb"] == pytest.approx(expected, rel=1e-9)
    check_operating_figures(figures, text, read_levels(text))


def test_memory_by_hand_numbers():
    # Static 0.0 at -300 uA gives 160 uA and static 0.3 at -252 uA gives
    # 236.8 uA, a slope of 1.6. The alternating 0.0 sample sees -299 uA and
    # gives 162.6 uA, 1.0 uA above the line: 1.0 / 1.6 / 0.625 uA = 1.0 LSB.
    # A swapped input correction would read 4.2 LSB, none at all 2.6 LSB.
    levels = memory_levels()
    assert levels[index_of(levels, "static", 0.0)]["current_out"] == pytest.approx(-160e-6, abs=1e-15)
    assert levels[index_of(levels, "static", 0.3)]["current_out"] == pytest.approx(-236.8e-6, abs=1e-15)
    alternate = levels[index_of(levels, "alternate", 0.0, occurrence=1)]
    alternate["current_in"] = -299e-6
    alternate["current_out"] = -162.6e-6
    assert memory_figures(bench_text(levels))["memory_lsb"] == pytest.approx(1.0, rel=1e-9)


def test_exact_line_gives_no_memory():
    assert memory_figures(bench_text(memory_levels()))["memory_lsb"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("lsb_shift", [0.75, -0.75])
def test_alternating_shift_of_k_lsb_gives_k_over_gain(lsb_shift):
    levels = memory_levels()

    # The half sits 0.2 LSB off the synthetic line and the alternating level
    # at another input than its static level, so only the local line gives k.
    for level in levels:
        if level["half"] == 0:
            raise_output(level, 0.2 * LSB)
    alternate = levels[index_of(levels, "alternate", 0.0, occurrence=1)]
    alternate["current_in"] += 3e-6
    alternate["current_out"] = -(on_line(alternate["current_in"], 0) + 0.2 * LSB + lsb_shift * LSB)

    figures = memory_figures(bench_text(levels))
    assert figures["memory_lsb"] == pytest.approx(abs(lsb_shift) / SLOPE, rel=1e-6)


@pytest.mark.parametrize("half", [0, 1])
def test_each_half_uses_its_own_slope(half):
    slopes = {0: 1.5, 1: 1.7}
    levels = memory_levels(slopes)
    assert memory_figures(bench_text(levels))["memory_lsb"] == pytest.approx(0, abs=1e-6)

    # a moved input makes the other half's slope miss by about 1 LSB
    x = STATIC_PAIRS[half][0]
    alternate = levels[index_of(levels, "alternate", x)]
    alternate["current_in"] += 3e-6
    alternate["current_out"] = -(on_line(alternate["current_in"], half, slopes) + 0.8 * LSB)
    expected = 0.8 / slopes[half]
    assert memory_figures(bench_text(levels))["memory_lsb"] == pytest.approx(expected, rel=1e-6)
    assert memory_by_hand(levels, FULL_SCALE) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_memory_is_the_largest_shift(order):
    levels = memory_levels()
    first = index_of(levels, "alternate", 0.3)
    last = index_of(levels, "alternate", 1.0, occurrence=1)
    shifts = {first: 0.8, last: -0.3} if order == "larger first" else {first: 0.3, last: -0.8}
    for index, shift in shifts.items():
        raise_output(levels[index], shift * LSB)
    assert memory_figures(bench_text(levels))["memory_lsb"] == pytest.approx(0.8 / SLOPE, rel=1e-6)


# ===========================================================================
# Memory data checks
# ===========================================================================

@pytest.mark.parametrize("x", STATIC_INPUTS)
def test_static_level_deciding_the_other_half_fails(x):
    levels = memory_levels()
    index = index_of(levels, "static", x)
    flipped = LOW if levels[index]["dout"] == HIGH else HIGH
    with pytest.raises(BenchDataError, match="should decide"):
        memory_figures(bench_text(changed(levels, index, dout=flipped)))


def static_input_moved(half: int, gap: float) -> str:
    # the lower static level moved along the line to gap below the upper one
    levels = memory_levels()
    low, high = (index_of(levels, "static", x) for x in STATIC_PAIRS[half])
    current_in = levels[high]["current_in"] - gap
    return bench_text(changed(levels, low, current_in=current_in, current_out=-on_line(current_in, half)))


@pytest.mark.parametrize("half", [0, 1])
@pytest.mark.parametrize("gap", [0.0, -STEP])
def test_static_pair_without_rising_input_fails(half, gap):
    with pytest.raises(BenchDataError, match="no rising input"):
        memory_figures(static_input_moved(half, gap))


@pytest.mark.parametrize("half", [0, 1])
def test_static_pair_with_least_rising_input_passes(half):
    figures = memory_figures(static_input_moved(half, STEP))
    assert figures["memory_lsb"] == pytest.approx(0, abs=1e-6)


def static_output_moved(half: int, rise: float) -> str:
    # the upper static level set to rise above the output of the lower one
    levels = memory_levels()
    low, high = (index_of(levels, "static", x) for x in STATIC_PAIRS[half])
    return bench_text(changed(levels, high, current_out=levels[low]["current_out"] - rise))


@pytest.mark.parametrize("half", [0, 1])
@pytest.mark.parametrize("rise", [0.0, -1e-9])
def test_static_pair_without_positive_slope_fails(half, rise):
    with pytest.raises(BenchDataError, match="no positive slope"):
        memory_figures(static_output_moved(half, rise))


@pytest.mark.parametrize("half", [0, 1])
def test_static_pair_with_least_positive_slope_passes(half):
    assert memory_figures(static_output_moved(half, 1e-9))["memory_lsb"] > 0


def test_static_level_at_wrong_input_fails():
    levels = memory_levels()
    with pytest.raises(BenchDataError, match="static levels"):
        memory_figures(bench_text(changed(levels, index_of(levels, "static", 0.3), x=0.4)))


def test_repeated_static_input_fails():
    levels = memory_levels()
    with pytest.raises(BenchDataError, match="static levels"):
        memory_figures(bench_text(changed(levels, index_of(levels, "static", 0.0), x=0.3)))


def test_alternating_level_without_static_level_fails():
    levels = memory_levels()
    with pytest.raises(BenchDataError, match="no static level"):
        memory_figures(bench_text(changed(levels, index_of(levels, "alternate", 0.3), x=0.4)))


@pytest.mark.parametrize("x, dout", [(0.7, LOW), (0.3, HIGH)])
def test_alternating_decision_other_than_static_fails(x, dout):
    levels = memory_levels()
    with pytest.raises(BenchDataError, match="its static level"):
        memory_figures(bench_text(changed(levels, index_of(levels, "alternate", x, occurrence=1), dout=dout)))


# ===========================================================================
# Operating-point checks of both level benches
# ===========================================================================

def last_level(bench: str, **fields) -> str:
    levels = bench_levels(bench)
    return bench_text(changed(levels, len(levels) - 1, **fields))


def last_value(bench: str, column: str) -> float:
    return bench_levels(bench)[-1][column]


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("sign", [1, -1])
def test_switch_just_past_limit_fails(bench, sign):
    g1 = last_value(bench, "g1")
    with pytest.raises(BenchDataError, match="MS is not on"):
        BENCHES[bench][0](last_level(bench, g2=g1 + sign * (MS_ON_LIMIT_V + STEP)))


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("sign", [1, -1])
def test_switch_just_inside_limit_passes(bench, sign):
    g1 = last_value(bench, "g1")
    BENCHES[bench][0](last_level(bench, g2=g1 + sign * (MS_ON_LIMIT_V - STEP)))


# ===========================================================================
# Drain match and saturation margin, judged by their own rows
# ===========================================================================

def own_row(name: str) -> dict:
    with (ROOT / "signoff" / "stage.toml").open("rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row for row in rows if row["name"] == name)


MATCH_ROW = {"transfer": "drain_match", "memory": "drain_match_ends"}
SAT_ROW   = {"transfer": "saturation", "memory": "saturation_ends"}


def test_drain_match_and_saturation_rows():
    for bench in BENCHES:
        assert own_row(MATCH_ROW[bench]) | {"figure": None} == {
            "name": MATCH_ROW[bench], "figure": None, "max": 10, "unit": "mV",
            "about": own_row(MATCH_ROW[bench])["about"]}
        assert own_row(MATCH_ROW[bench])["figure"] == f"{bench}.drain_match_mv"
        assert own_row(SAT_ROW[bench])["figure"] == f"{bench}.sat_margin_mv"
        assert own_row(SAT_ROW[bench])["min"] == 0
        assert "max" not in own_row(SAT_ROW[bench])


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("past", [True, False])
def test_drain_match_just_either_side_of_its_row(bench, sign, past):
    # The run still gives every figure; the row judges the match.
    limit = own_row(MATCH_ROW[bench])["max"]
    nd = last_value(bench, "nd")
    offset = (limit + (1 if past else -1) * 1e3 * STEP) * 1e-3
    figures = BENCHES[bench][0](last_level(bench, nm=nd + sign * offset))
    assert figures["drain_match_mv"] == pytest.approx(1e3 * offset, abs=1e-6)
    assert (figures["drain_match_mv"] > limit) == past
    assert "gain" in figures or "memory_lsb" in figures


def test_drain_match_is_the_largest_of_unequal_levels():
    for first, second in ((0.004, 0.007), (0.007, 0.004)):
        levels = changed(changed(good_levels(), 2, nm=good_levels()[2]["nd"] - first),
                         9, nm=good_levels()[9]["nd"] + second)
        assert transfer_figures(bench_text(levels))["drain_match_mv"] == pytest.approx(7.0, abs=1e-6)


def test_wide_mirror_fault_data_prints_a_high_gain():
    # transfer data of the mirror_wide fault (MM W times 1.4), recorded from
    # a signoff sim run of the patched copy
    figures = transfer_figures((CASES / "transfer_mirror_wide_tt.dat").read_text())
    assert figures["gain"] > 1.75


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("device", SAT_DEVICES)
@pytest.mark.parametrize("margin", [-1e-3, 1e-3])
def test_saturation_margin_just_either_side_of_zero(bench, device, margin):
    # mV just either side of the row's 0 at the last level, both kinds
    kind = SAT_DEVICES[device]
    vds = SAT_VDSAT + margin * 1e-3
    index = len(bench_levels(bench)) - 1
    text = bench_text(bench_levels(bench), sat={(index, device): (vds if kind == "nmos" else -vds,
                                                                  SAT_VDSAT)})
    figures = BENCHES[bench][0](text)
    assert figures["sat_margin_mv"] == pytest.approx(margin, abs=1e-9)
    assert figures[f"sat_{device.lower()}_mv"] == pytest.approx(margin, abs=1e-9)
    assert (figures["sat_margin_mv"] < 0) == (margin < 0)


def test_pmos_with_positive_vds_is_reversed_not_saturated():
    text = bench_text(good_levels(), sat={(0, "MF"): (SAT_VDS, SAT_VDSAT)})
    assert transfer_figures(text)["sat_mf_mv"] == pytest.approx(-1e3 * (SAT_VDS + SAT_VDSAT))


@pytest.mark.parametrize("order", [("MD", "MRC"), ("MRC", "MD")])
def test_saturation_margin_is_the_least_of_unequal_devices(order):
    low, high = order
    sat = {(3, low): (0.23 if low == "MD" else -0.23, 0.2),
           (11, high): (0.26 if high == "MD" else -0.26, 0.2)}
    figures = transfer_figures(bench_text(good_levels(), sat=sat))
    assert figures["sat_margin_mv"] == pytest.approx(30.0, abs=1e-9)
    assert figures[f"sat_{low.lower()}_mv"] == pytest.approx(30.0, abs=1e-9)
    assert figures[f"sat_{high.lower()}_mv"] == pytest.approx(60.0, abs=1e-9)


def test_saturation_margin_is_the_least_over_levels_of_one_device():
    for first, second in ((0.21, 0.24), (0.24, 0.21)):
        figures = transfer_figures(bench_text(good_levels(), sat={(1, "MM"): (first, 0.2),
                                                                  (14, "MM"): (second, 0.2)}))
        assert figures["sat_mm_mv"] == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_saturation_line_fails(bench):
    with pytest.raises(BenchDataError, match="saturation values missing"):
        BENCHES[bench][0](bench_text(bench_levels(bench), sat={(2, "MFC"): None}))


@pytest.mark.parametrize("line, message", [
    ("sat 0 MD nmos 0.3", "5 expected"),
    ("sat 0 MD nmos 0.3 0.2 0.1", "5 expected"),
    ("sat 0 MX nmos 0.3 0.2", "unknown device"),
    ("sat 0 MD pmos -0.3 0.2", "is nmos"),
    ("sat 16 MD nmos 0.3 0.2", "level index"),
    ("sat -1 MD nmos 0.3 0.2", "level index"),
    ("sat 0 MD nmos abc 0.2", "not a number"),
    ("sat 0 MD nmos 0.3 nan", "not finite"),
    ("sat 0 MD nmos 0.3 $&ssMD0", "not a number"),
    ("sat 0 MD nmos 0.3 0", "not positive"),
])
def test_garbled_saturation_line_fails(line, message):
    text = bench_text(good_levels(), sat={(0, "MD"): None}).replace("end\n", line + "\nend\n")
    with pytest.raises(BenchDataError, match=message):
        transfer_figures(text)


def test_repeated_saturation_line_fails():
    text = bench_text(good_levels()).replace("end\n", "sat 4 MR pmos -0.3 0.2\nend\n")
    with pytest.raises(BenchDataError, match="appears twice"):
        transfer_figures(text)


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("edge", [LOGIC_MARGIN, 1 - LOGIC_MARGIN])
def test_decision_in_middle_band_fails(bench, edge):
    inward = 1 if edge < 0.5 else -1
    text = bench_text(changed(bench_levels(bench), 0, dout=edge * VDD + inward * STEP))
    with pytest.raises(BenchDataError, match="neither low nor high"):
        BENCHES[bench][0](text)


@pytest.mark.parametrize("bench", BENCHES)
def test_decision_just_outside_middle_band_passes(bench):
    levels = bench_levels(bench)
    low = next(i for i, level in enumerate(levels) if level["half"] == 0)
    high = next(i for i, level in enumerate(levels) if level["half"] == 1)
    levels = changed(levels, low, dout=LOGIC_MARGIN * VDD - STEP)
    levels = changed(levels, high, dout=(1 - LOGIC_MARGIN) * VDD + STEP)
    BENCHES[bench][0](bench_text(levels))


# ===========================================================================
# Data checks of both level benches
# ===========================================================================

LEVEL_CASES = [(bench, kind) for bench, (_, kinds) in BENCHES.items() for kind in dict(kinds)]


@pytest.mark.parametrize("bench, kind", LEVEL_CASES)
def test_one_level_missing_fails(bench, kind):
    levels = bench_levels(bench)
    del levels[index_of(levels, kind)]
    with pytest.raises(BenchDataError, match=f"'{kind}' levels"):
        BENCHES[bench][0](bench_text(levels))


@pytest.mark.parametrize("bench, kind", LEVEL_CASES)
def test_one_level_too_many_fails(bench, kind):
    levels = bench_levels(bench)
    levels.append(dict(levels[index_of(levels, kind)]))
    with pytest.raises(BenchDataError, match=f"'{kind}' levels"):
        BENCHES[bench][0](bench_text(levels))


@pytest.mark.parametrize("bench, kind", [("transfer", "sweep"), ("transfer", "static"),
                                         ("transfer", "alternate"), ("memory", "fit"),
                                         ("memory", "repeat")])
def test_level_kind_of_another_bench_fails(bench, kind):
    text = bench_text(changed(bench_levels(bench), 0, kind=kind))
    with pytest.raises(BenchDataError, match="unknown level kind"):
        BENCHES[bench][0](text)


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_end_marker_fails(bench):
    with pytest.raises(BenchDataError, match="no end marker"):
        BENCHES[bench][0](bench_text(bench_levels(bench), end=False))


@pytest.mark.parametrize("bench", BENCHES)
def test_data_after_end_fails(bench):
    levels = bench_levels(bench)
    text = bench_text(levels[:-1], extra=[level_line(levels[-1])])
    with pytest.raises(BenchDataError, match="after the end marker"):
        BENCHES[bench][0](text)


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("key", ["stage", "drift"])
def test_missing_header_line_fails(bench, key):
    with pytest.raises(BenchDataError, match=f"'{key}' line is missing"):
        BENCHES[bench][0](bench_text(bench_levels(bench), **{key: None}))


@pytest.mark.parametrize("key", ["stage", "drift"])
def test_repeated_header_line_fails(key):
    text = bench_text(good_levels())
    line = next(line for line in text.splitlines() if line.startswith(key + " "))
    with pytest.raises(BenchDataError, match="appears twice"):
        transfer_figures(text.replace(line, f"{line}\n{line}"))


@pytest.mark.parametrize("key, values", [("stage", (FULL_SCALE,)), ("stage", (FULL_SCALE, VDD, 0.1))])
def test_header_of_wrong_length_fails(key, values):
    with pytest.raises(BenchDataError, match=f"'{key}' line has"):
        transfer_figures(bench_text(good_levels(), **{key: values}))


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("change", ["one short", "one extra"])
def test_level_of_wrong_length_fails(bench, change):
    lines = bench_text(bench_levels(bench)).splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("level"))
    fields = lines[index].split()
    lines[index] = " ".join(fields[:-1] if change == "one short" else fields + ["0.1"])
    with pytest.raises(BenchDataError, match="13 expected"):
        BENCHES[bench][0]("\n".join(lines))


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("value", ["abc", "nan", "inf", "-inf", "$&g20"])
@pytest.mark.parametrize("column", ["current_in", "g2", "supply"])
def test_non_numeric_level_field_fails(bench, column, value):
    with pytest.raises(BenchDataError, match="not"):
        BENCHES[bench][0](bench_text(changed(bench_levels(bench), 3, **{column: value})))


@pytest.mark.parametrize("bench", BENCHES)
def test_non_numeric_level_input_fails(bench):
    with pytest.raises(BenchDataError, match="not a number"):
        BENCHES[bench][0](bench_text(changed(bench_levels(bench), 3, x="0.3x")))


@pytest.mark.parametrize("value", ["abc", "nan"])
def test_non_numeric_header_field_fails(value):
    with pytest.raises(BenchDataError, match="not"):
        transfer_figures(bench_text(good_levels(), stage=(FULL_SCALE, value)))


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("full_scale", [0.0, -FULL_SCALE])
def test_full_scale_not_positive_fails(bench, full_scale):
    with pytest.raises(BenchDataError, match="full-scale"):
        BENCHES[bench][0](bench_text(bench_levels(bench), stage=(full_scale, VDD)))


@pytest.mark.parametrize("bench", BENCHES)
def test_empty_file_fails(bench):
    with pytest.raises(BenchDataError):
        BENCHES[bench][0]("")


@pytest.mark.parametrize("bench", BENCHES)
def test_unknown_line_fails(bench):
    text = bench_text(bench_levels(bench)).replace("end\n", "offset 0.1 0.2\nend\n")
    with pytest.raises(BenchDataError, match="unknown record"):
        BENCHES[bench][0](text)


# ===========================================================================
# Rendered level schedules
# ===========================================================================

def sizing_radix() -> float:
    from hubradix.netlist import read_sizing

    return read_sizing()["stage"]["radix"]


def echoed_levels(deck: str) -> list:
    echoed = re.findall(r'^echo "level (\S+) (\S+) ', deck, flags=re.MULTILINE)
    return [(kind, float(x)) for kind, x in echoed]


def rendered_levels(bench: str) -> list:
    from hubradix.netlist import read_sizing
    from hubradix.netlist.benches import memory_deck, transfer_deck

    deck = {"transfer": transfer_deck, "memory": memory_deck}[bench](read_sizing())
    return echoed_levels(deck)


def scheduled(bench: str):
    from hubradix.netlist.schedule import memory_schedule, transfer_schedule

    return {"transfer": transfer_schedule, "memory": memory_schedule}[bench](sizing_radix())


@pytest.mark.parametrize("bench", BENCHES)
def test_rendered_deck_follows_its_schedule(bench):
    samples = [(sample.kind, sample.x) for sample in scheduled(bench).samples]
    assert rendered_levels(bench) == samples


def test_rendered_transfer_has_only_the_fit_levels():
    assert rendered_levels("transfer") == TRANSFER_LEVELS


def test_rendered_memory_has_the_static_and_alternating_levels():
    levels = rendered_levels("memory")
    assert {kind: sum(k == kind for k, _ in levels) for kind, _ in levels} == MEMORY_KINDS
    assert [x for kind, x in levels if kind == "static"] == list(STATIC_INPUTS)
    assert [x for kind, x in levels if kind == "alternate"] == ALTERNATE_INPUTS


def slot_inputs(schedule) -> list:
    """Input of the preceding stage in the slot of each sample and in the slot before."""
    from hubradix.netlist.schedule import TRACK_NS

    times, values = zip(*schedule.steps)
    inputs = []
    for sample in schedule.samples:
        period = sample.period_end_ns - sample.period_start_ns
        middle = sample.period_start_ns + TRACK_NS / 2
        own, before = np.interp([middle, middle - period], times, values)
        inputs.append((sample, own, before))
    return inputs


def test_memory_static_levels_follow_a_repeat_slot():
    from hubradix.netlist.schedule import preceding_input

    radix = sizing_radix()
    statics = [entry for entry in slot_inputs(scheduled("memory")) if entry[0].kind == "static"]
    assert len(statics) == MEMORY_KINDS["static"]
    for sample, own, before in statics:
        assert own == pytest.approx(preceding_input(sample.x, radix), abs=1e-12)
        assert before == pytest.approx(own, abs=1e-12), sample


def test_memory_alternating_levels_follow_another_input():
    from hubradix.netlist.schedule import preceding_input

    radix = sizing_radix()
    alternates = [entry for entry in slot_inputs(scheduled("memory")) if entry[0].kind == "alternate"]
    assert len(alternates) == MEMORY_KINDS["alternate"]
    for sample, own, before in alternates:
        assert own == pytest.approx(preceding_input(sample.x, radix), abs=1e-12)
        # the nearest other input of the pattern is 0.4 I_FS away
        assert abs(before - own) >= 0.4 / radix - 1e-9, sample


@pytest.mark.parametrize("lsb_shift", [0.5, 2.0])
def test_memory_comes_from_the_rendered_alternating_levels(lsb_shift):
    levels = good_levels(kinds=rendered_levels("memory"))
    assert memory_figures(bench_text(levels))["memory_lsb"] == pytest.approx(0, abs=1e-6)

    raise_output(levels[index_of(levels, "alternate", 1.0)], lsb_shift * LSB)
    assert memory_figures(bench_text(levels))["memory_lsb"] == pytest.approx(lsb_shift / SLOPE, rel=1e-6)


# ===========================================================================
# Settle data builders
# ===========================================================================

# x, current into iout (uA), decision
SETTLE_SAMPLES = {
    "init_up":    (0.05, 100.0, 0),
    "step_up":    (0.95, 299.0, 1),
    "init_down":  (0.95, 300.0, 1),
    "step_down":  (0.05, 100.6, 0),
    "final_up":   (0.95, 300.0, 1),
    "final_down": (0.05, 100.0, 0),
    "err_high":   (0.62, 200.0, 1),
    "err_low":    (0.38, 250.0, 0),
}
# kind: falling phi at half swing, dout at 90 % of its swing (ns)
DECISIONS = {
    "step_up":    (23.525, 23.825),
    "step_down":  (47.525, 47.925),
    "final_up":   (80.025, 80.375),
    "final_down": (112.525, 112.725),
}
# kind: falling phi at half swing, st at half swing (ns)
STEERS = {
    "step_down":  (47.525, 47.825),
    "final_down": (112.525, 112.625),
}
# kind: falling phi, dout at 90 % of its swing, st at half swing (ns); a
# decision 1 leaves st still, so its steering time keeps the preset 0
NEARBY = {
    "err_high": (128.525, 128.775, 0.0),
    "err_low":  (136.525, 136.825, 136.725),
}
PAIRS = [("terminal", "vbc", "iin", 0.41), ("junction", "0", "iout", -0.39),
         ("terminal", "phi1", "xdut.bot", 1.31)]
SETTLED_KINDS = [kind for kind in SETTLE_KINDS if not kind.startswith("step")]
ALL_SAMPLES   = list(SETTLE_KINDS) + list(NEARBY_KINDS)
STEP_KINDS    = [kind for kind in SETTLE_KINDS if kind.startswith("step")]


def sample_line(kind: str, x: float, current: float, half: int, g1: float = 0.6, g2: float = None,
                dout: float = None) -> str:
    dout = (HIGH if half else LOW) if dout is None else dout
    g2 = g1 if g2 is None else g2
    return f"sample {kind} {x} {-1e-6 * current!r} {dout!r} {g1!r} {g2!r}"


def decision_line(kind: str, edge_ns: float, crossing_ns: float, change: int = None) -> str:
    change = DECISION_KINDS[kind] if change is None else change
    return f"decision {kind} {change} {edge_ns * 1e-9!r} {crossing_ns * 1e-9!r}"


def steer_line(kind: str, edge_ns: float, crossing_ns: float) -> str:
    return f"steer {kind} {edge_ns * 1e-9!r} {crossing_ns * 1e-9!r}"


def nearby_line(kind: str, edge_ns: float, dout_ns: float, steer_ns: float, change: int = None) -> str:
    change = NEARBY_KINDS[kind][1] if change is None else change
    return f"nearby {kind} {change} {edge_ns * 1e-9!r} {dout_ns * 1e-9!r} {steer_ns * 1e-9!r}"


def settle_text(samples: dict = None, pairs: list = None, stage: str = "stage 0.00016 1.2 3.5",
                end: bool = True, extra: list = (), drift=STILL, decisions: dict = None,
                steers: dict = None, nearby: dict = None, **sample_fields) -> str:
    samples = SETTLE_SAMPLES if samples is None else samples
    pairs = PAIRS if pairs is None else pairs
    decisions = DECISIONS if decisions is None else decisions
    steers = STEERS if steers is None else steers
    nearby = NEARBY if nearby is None else nearby
    lines = [stage] if stage else []
    if drift is not None:
        lines.append(" ".join(["drift"] + [repr(value) for value in drift]))
    for kind, values in samples.items():
        lines.append(sample_line(kind, *values, **sample_fields.get(kind, {})))
    lines += [decision_line(kind, *times) for kind, times in decisions.items()]
    lines += [steer_line(kind, *times) for kind, times in steers.items()]
    lines += [nearby_line(kind, *times) for kind, times in nearby.items()]
    lines += [f"pair {kind} {a} {b} {value!r}" for kind, a, b, value in pairs]
    if end:
        lines.append("end")
    return "\n".join(lines + list(extra)) + "\n"


def with_sample(kind: str, current: float = None, half: int = None) -> dict:
    samples = dict(SETTLE_SAMPLES)
    x, old_current, old_half = samples[kind]
    samples[kind] = (x, old_current if current is None else current, old_half if half is None else half)
    return samples


# ===========================================================================
# Settle figures
# ===========================================================================

def test_settle_run_gives_its_figures():
    figures = settle_figures(SETTLE_CASE.read_text())
    kinds = ["step_up", "step_down", "final_up", "final_down", "err_high"]
    assert set(figures) == ({"error_pct", "stress_v", "decision_ns", "steer_ns", "decision_errors",
                             "steer_ns_step_down", "steer_ns_final_down"}
                            | {f"dout_ns_{kind}" for kind in kinds})
    assert figures["stress_v"] == pytest.approx(1.60429)
    # by hand from the down step, the worse of the two:
    # |-0.140153 - -0.140164| / |-0.140164 - -0.241035|, against the up
    # step's |-0.240828 - -0.240832| / |-0.240832 - -0.139877|
    assert figures["error_pct"] == pytest.approx(100 * 0.011 / 100.871, rel=1e-3)
    assert figures["error_pct"] > 100 * 0.004 / 100.955
    # final_down: 130.172 ns - 128.525 ns to dout, 129.888 ns - 128.525 ns to st
    assert figures["decision_ns"] == pytest.approx(1.647, abs=1e-6)
    assert figures["steer_ns"] == pytest.approx(1.363, abs=1e-6)
    # err_low held dout at 1.19993 V, decision 1 where 0 is right: its dout
    # and st did not move and kept the deck's preset 0
    assert figures["decision_errors"] == 1
    # err_high: 16.8963 ns - 15.525 ns
    assert figures["dout_ns_err_high"] == pytest.approx(1.3713, abs=1e-6)


def test_settle_error_by_hand():
    # up: |299 - 300| / |300 - 100| = 0.5 %, down: |100.6 - 100| / |100 - 300| = 0.3 %
    figures = settle_figures(settle_text())
    assert figures["error_pct"] == pytest.approx(0.5, rel=1e-9)
    assert figures["stress_v"] == pytest.approx(1.31)


def test_settle_error_worst_direction_last():
    samples = dict(SETTLE_SAMPLES)
    samples["step_up"] = (0.95, 299.4, 1)
    samples["step_down"] = (0.05, 101.0, 0)
    assert settle_figures(settle_text(samples))["error_pct"] == pytest.approx(0.5, rel=1e-9)


def test_settle_overshoot_counts_like_undershoot():
    samples = with_sample("step_down", current=99.0)
    assert settle_figures(settle_text(samples))["error_pct"] == pytest.approx(0.5, rel=1e-9)
    samples = with_sample("step_down", current=98.0)
    assert settle_figures(settle_text(samples))["error_pct"] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("order", ["largest first", "largest last"])
def test_stress_is_the_largest_pair(order):
    pairs = [("junction", "0", "iin", -0.28), ("terminal", "vbc", "iin", 0.4)]
    largest = ("terminal", "phi1", "xdut.bot", 1.48)
    pairs = [largest] + pairs if order == "largest first" else pairs + [largest]
    assert settle_figures(settle_text(pairs=pairs))["stress_v"] == pytest.approx(1.48)


# ===========================================================================
# Settle data checks
# ===========================================================================

@pytest.mark.parametrize("kind", ALL_SAMPLES)
def test_missing_sample_fails(kind):
    samples = {name: values for name, values in SETTLE_SAMPLES.items() if name != kind}
    with pytest.raises(BenchDataError, match=f"samples missing: {kind}"):
        settle_figures(settle_text(samples))


def test_repeated_sample_fails():
    line = sample_line("step_up", *SETTLE_SAMPLES["step_up"])
    text = settle_text().replace(line, f"{line}\n{line}")
    with pytest.raises(BenchDataError, match="repeated sample"):
        settle_figures(text)


def test_unknown_sample_fails():
    text = settle_text().replace("sample final_up", "sample final_high")
    with pytest.raises(BenchDataError, match="unexpected"):
        settle_figures(text)


@pytest.mark.parametrize("kind", SETTLED_KINDS)
@pytest.mark.parametrize("sign", [1, -1])
def test_settle_switch_just_past_limit_fails(kind, sign):
    fields = {kind: {"g2": 0.6 + sign * (MS_ON_LIMIT_V + STEP)}}
    with pytest.raises(BenchDataError, match=f"sample {kind}: .* MS is not on"):
        settle_figures(settle_text(**fields))


@pytest.mark.parametrize("kind", SETTLED_KINDS)
@pytest.mark.parametrize("sign", [1, -1])
def test_settle_switch_just_inside_limit_passes(kind, sign):
    fields = {kind: {"g2": 0.6 + sign * (MS_ON_LIMIT_V - STEP)}}
    assert settle_figures(settle_text(**fields))["error_pct"] == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_switch_ignores_the_gap_of_step_samples(sign):
    # g2 still moving towards g1 at 3.5 ns is the settling error itself
    fields = {kind: {"g2": 0.6 + sign * 0.05} for kind in STEP_KINDS}
    assert settle_figures(settle_text(**fields))["error_pct"] == pytest.approx(0.5, rel=1e-9)

    fields["final_down"] = {"g2": 0.6 + sign * (MS_ON_LIMIT_V + STEP)}
    with pytest.raises(BenchDataError, match="sample final_down: .* MS is not on"):
        settle_figures(settle_text(**fields))


@pytest.mark.parametrize("direction", ["up", "down"])
def test_no_decision_change_fails(direction):
    final = SETTLE_SAMPLES[f"final_{direction}"]
    samples = with_sample(f"init_{direction}", half=final[2])
    with pytest.raises(BenchDataError, match="no change of decision"):
        settle_figures(settle_text(samples))


@pytest.mark.parametrize("direction", ["up", "down"])
def test_step_and_final_deciding_differently_fails(direction):
    step = SETTLE_SAMPLES[f"step_{direction}"]
    samples = with_sample(f"step_{direction}", half=1 - step[2])
    with pytest.raises(BenchDataError, match="decided"):
        settle_figures(settle_text(samples))


def test_settle_decision_in_middle_band_fails():
    with pytest.raises(BenchDataError, match="neither low nor high"):
        settle_figures(settle_text(final_up={"dout": VDD / 2}))


def test_output_that_does_not_move_fails():
    samples = with_sample("init_up", current=SETTLE_SAMPLES["final_up"][1])
    with pytest.raises(BenchDataError, match="did not move"):
        settle_figures(settle_text(samples))


def test_no_pair_lines_fail():
    with pytest.raises(BenchDataError, match="no terminal pair"):
        settle_figures(settle_text(pairs=[]))


def test_unknown_pair_kind_fails():
    with pytest.raises(BenchDataError, match="unknown pair kind"):
        settle_figures(settle_text(pairs=PAIRS + [("gate", "vbc", "iin", 0.4)]))


@pytest.mark.parametrize("line", ["pair terminal vbc 0.4", "sample step_up 0.95 -0.0003 1.2 0.6",
                                  "stage 0.00016 1.2 3.5", "garbage", "pair terminal vbc iin nan"])
def test_garbled_settle_line_fails(line):
    with pytest.raises(BenchDataError):
        settle_figures(settle_text(extra=[]).replace("end\n", f"{line}\nend\n"))


def test_missing_settle_stage_line_fails():
    with pytest.raises(BenchDataError, match="'stage' line is missing"):
        settle_figures(settle_text(stage=None))


def test_missing_settle_end_marker_fails():
    with pytest.raises(BenchDataError, match="no end marker"):
        settle_figures(settle_text(end=False))


# ===========================================================================
# Decision time
# ===========================================================================

def test_decision_time_by_hand():
    # largest of 0.300, 0.400, 0.350 and 0.200 ns
    assert settle_figures(settle_text())["decision_ns"] == pytest.approx(0.400, abs=1e-9)


@pytest.mark.parametrize("late", ["step_up", "final_down"])
def test_decision_time_takes_the_largest_in_either_order(late):
    decisions = dict(DECISIONS)
    edge, crossing = decisions[late]
    decisions[late] = (edge, edge + 0.61)
    assert settle_figures(settle_text(decisions=decisions))["decision_ns"] == pytest.approx(0.61, abs=1e-9)


@pytest.mark.parametrize("delay, passes", [(DECISION_WINDOW_NS - 0.001, True), (DECISION_WINDOW_NS + 0.001, False),
                                           (0.001, True), (-0.001, False)])
def test_decision_time_window(delay, passes):
    decisions = dict(DECISIONS)
    edge, _ = decisions["step_down"]
    decisions["step_down"] = (edge, edge + delay)
    if passes:
        assert settle_figures(settle_text(decisions=decisions))["decision_ns"] == \
            pytest.approx(max(delay, 0.35), abs=1e-9)
    else:
        with pytest.raises(BenchDataError, match="sample step_down: dout crossed"):
            settle_figures(settle_text(decisions=decisions))


# timed records of the settle data: settle_text keyword, its default table,
# the line writer and the words of the error when one is missing or repeated
TIMED = {"decisions": (DECISIONS, decision_line, "decision times missing", "decision"),
         "steers":    (STEERS, steer_line, "steering times missing", "steering"),
         "nearby":    (NEARBY, nearby_line, "near-threshold decisions missing", "near-threshold sample")}
TIMED_KINDS = [(keyword, kind) for keyword, (table, *_) in TIMED.items() for kind in table]


@pytest.mark.parametrize("keyword, kind", TIMED_KINDS)
def test_missing_timed_line_fails(keyword, kind):
    table, _, missing, _ = TIMED[keyword]
    kept = {other: times for other, times in table.items() if other != kind}
    with pytest.raises(BenchDataError, match=f"{missing}: {kind}"):
        settle_figures(settle_text(**{keyword: kept}))


@pytest.mark.parametrize("keyword, kind", TIMED_KINDS)
def test_repeated_timed_line_fails(keyword, kind):
    table, line_of, _, what = TIMED[keyword]
    line = line_of(kind, *table[kind])
    with pytest.raises(BenchDataError, match=f"unexpected or repeated {what} '{kind}'"):
        settle_figures(settle_text(extra=[]).replace("end\n", f"{line}\nend\n"))


@pytest.mark.parametrize("line", [
    # a failed ngspice measurement leaves its field out
    "decision step_up 1 2.3525e-08",
    "decision step_up 1 2.3525e-08 abc",
    "decision step_up -1 2.3525e-08 2.38e-08",
    "decision init_up 1 2.3525e-08 2.38e-08",
])
def test_garbled_decision_line_fails(line):
    decisions = {kind: times for kind, times in DECISIONS.items() if kind != "step_up"}
    with pytest.raises(BenchDataError):
        settle_figures(settle_text(decisions=decisions, extra=[]).replace("end\n", f"{line}\nend\n"))


def test_decision_against_the_latched_level_fails():
    # every held sample reads the other decision than the way dout crossed
    samples = {kind: (x, current, 1 - half) for kind, (x, current, half) in SETTLE_SAMPLES.items()}
    with pytest.raises(BenchDataError, match="dout moved the other way"):
        settle_figures(settle_text(samples))


def first_crossing(time, signal, level: float, rising: bool) -> float:
    index = np.where(signal >= level if rising else signal <= level)[0][0]
    return time[index - 1] + (level - signal[index - 1]) * (time[index] - time[index - 1]) / \
        (signal[index] - signal[index - 1])


def test_decision_time_against_the_waveform():
    # Second measurement of the tt case: phi1, dout and st of the same run,
    # written by wrdata around its largest decision (a falling dout), read by
    # linear interpolation. dout at 10 % instead of 90 % of its swing would
    # read about 0.12 ns earlier; a factor of 2 or the other phi edge is
    # further.
    data = np.loadtxt(DOUT_CASE, comments="#")
    time, phi, dout = data[:, 0], data[:, 1], data[:, 3]
    vdd = 1.2
    edge = first_crossing(time, phi, vdd / 2, rising=False)
    crossing = first_crossing(time, dout, 0.1 * vdd, rising=False)
    figure = settle_figures(SETTLE_CASE.read_text())["decision_ns"]
    assert (crossing - edge) * 1e9 == pytest.approx(figure, abs=0.005)


def test_steering_time_against_the_waveform():
    # The same run's st at half swing; st at 10 % or 90 % would read 0.03 to
    # 0.1 ns off, dout in its place 0.28 ns
    data = np.loadtxt(DOUT_CASE, comments="#")
    time, phi, steer = data[:, 0], data[:, 1], data[:, 5]
    vdd = 1.2
    edge = first_crossing(time, phi, vdd / 2, rising=False)
    crossing = first_crossing(time, steer, vdd / 2, rising=False)
    figure = settle_figures(SETTLE_CASE.read_text())["steer_ns"]
    assert (crossing - edge) * 1e9 == pytest.approx(figure, abs=0.005)
    later = first_crossing(time, steer, 0.1 * vdd, rising=False)
    assert (later - crossing) * 1e9 > 0.01


# ===========================================================================
# Near-threshold decisions and steering times
# ===========================================================================

def test_right_near_threshold_decisions_count_no_error():
    figures = settle_figures(settle_text())
    assert figures["decision_errors"] == 0
    # err_low: 136.825 - 136.525 ns to dout, 136.725 - 136.525 ns to st
    assert figures["dout_ns_err_low"] == pytest.approx(0.3, abs=1e-9)
    assert figures["steer_ns_err_low"] == pytest.approx(0.2, abs=1e-9)
    assert figures["dout_ns_err_high"] == pytest.approx(0.25, abs=1e-9)
    assert "steer_ns_err_high" not in figures
    # the largest dout time is step_down's 0.4 ns, the largest steering time
    # step_down's 0.3 ns
    assert figures["decision_ns"] == pytest.approx(0.4, abs=1e-9)
    assert figures["steer_ns"] == pytest.approx(0.3, abs=1e-9)


def test_late_near_threshold_decision_is_the_largest():
    nearby = dict(NEARBY)
    nearby["err_low"] = (136.525, 137.525, 137.325)
    figures = settle_figures(settle_text(nearby=nearby))
    assert figures["decision_ns"] == pytest.approx(1.0, abs=1e-9)
    assert figures["steer_ns"] == pytest.approx(0.8, abs=1e-9)


@pytest.mark.parametrize("wrong", [["err_high"], ["err_low"], ["err_high", "err_low"]])
def test_wrong_near_threshold_decisions_are_counted(wrong):
    samples = dict(SETTLE_SAMPLES)
    nearby = dict(NEARBY)
    for kind in wrong:
        x, current, half = samples[kind]
        samples[kind] = (x, current, 1 - half)
        # dout and st did not move: the deck's preset 0 stands
        nearby[kind] = (nearby[kind][0], 0.0, 0.0)
    if wrong == ["err_high"]:
        # after a wrong decision 0 the right decision 0 leaves dout still
        nearby["err_low"] = (NEARBY["err_low"][0], 0.0, NEARBY["err_low"][2])
    figures = settle_figures(settle_text(samples, nearby=nearby))
    assert figures["decision_errors"] == len(wrong)
    for kind in wrong:
        assert f"dout_ns_{kind}" not in figures


def test_right_decision_after_a_wrong_one_has_no_dout_time():
    # err_high decided 0, so the right decision 0 of err_low leaves dout
    # where it was; st still falls
    samples = dict(SETTLE_SAMPLES)
    x, current, half = samples["err_high"]
    samples["err_high"] = (x, current, 0)
    nearby = {"err_high": (NEARBY["err_high"][0], 0.0, 0.0),
              "err_low": (NEARBY["err_low"][0], 0.0, NEARBY["err_low"][2])}
    figures = settle_figures(settle_text(samples, nearby=nearby))
    assert figures["decision_errors"] == 1
    assert "dout_ns_err_low" not in figures and "dout_ns_err_high" not in figures
    assert figures["steer_ns_err_low"] == pytest.approx(0.2, abs=1e-6)


def test_dout_move_after_a_held_decision_fails():
    samples = dict(SETTLE_SAMPLES)
    x, current, half = samples["err_high"]
    samples["err_high"] = (x, current, 0)
    nearby = {"err_high": (NEARBY["err_high"][0], 0.0, 0.0), "err_low": NEARBY["err_low"]}
    with pytest.raises(BenchDataError, match="sample err_low: dout crossed though the decision of err_high held"):
        settle_figures(settle_text(samples, nearby=nearby))


@pytest.mark.parametrize("kind", list(NEARBY_KINDS))
def test_right_near_threshold_decision_without_dout_time_fails(kind):
    nearby = dict(NEARBY)
    nearby[kind] = (nearby[kind][0], 0.0, nearby[kind][2])
    with pytest.raises(BenchDataError, match=f"sample {kind}: dout crossed"):
        settle_figures(settle_text(nearby=nearby))


def test_right_decision_0_without_steering_time_fails():
    nearby = dict(NEARBY)
    nearby["err_low"] = NEARBY["err_low"][:2] + (0.0,)
    with pytest.raises(BenchDataError, match="sample err_low: st crossed"):
        settle_figures(settle_text(nearby=nearby))


def test_steering_just_inside_and_past_the_window():
    steers = dict(STEERS)
    edge = STEERS["final_down"][0]
    steers["final_down"] = (edge, edge + DECISION_WINDOW_NS - 0.001)
    assert settle_figures(settle_text(steers=steers))["steer_ns"] == pytest.approx(2.999, abs=1e-6)
    steers["final_down"] = (edge, edge + DECISION_WINDOW_NS + 0.001)
    with pytest.raises(BenchDataError, match="sample final_down: st crossed"):
        settle_figures(settle_text(steers=steers))


@pytest.mark.parametrize("order", ["largest first", "largest last"])
def test_steering_time_is_the_largest(order):
    late, early = (47.525, 48.525), (112.525, 112.725)
    steers = {"step_down": late, "final_down": early}
    if order == "largest last":
        steers = {"step_down": (47.525, 47.725), "final_down": (112.525, 113.525)}
    nearby = dict(NEARBY)
    nearby["err_low"] = (136.525, 136.825, 136.625)
    assert settle_figures(settle_text(steers=steers, nearby=nearby))["steer_ns"] == \
        pytest.approx(1.0, abs=1e-9)


def test_near_threshold_line_with_the_other_move_fails():
    text = settle_text().replace("nearby err_low -1", "nearby err_low 1")
    with pytest.raises(BenchDataError, match="near-threshold sample err_low moves dout by 1, expected -1"):
        settle_figures(text)


@pytest.mark.parametrize("line", ["steer step_up 1e-9 2e-9", "steer final_down 1e-9",
                                  "nearby err_mid 1 1e-9 2e-9 0", "nearby err_low -1 1e-9 2e-9",
                                  "nearby err_low -1 1e-9 x 0"])
def test_garbled_steering_or_nearby_line_fails(line):
    with pytest.raises(BenchDataError):
        settle_figures(settle_text().replace("end\n", f"{line}\nend\n"))


def test_settle_data_after_end_fails():
    with pytest.raises(BenchDataError, match="after the end marker"):
        settle_figures(settle_text(extra=["pair terminal vbc iin 0.4"]))


# ===========================================================================
# Nearby data builders
# ===========================================================================

# A search that meets the switching point between 0.54625 and 0.5503125
# I_FS: the decision of every trial and its input, halved by hand from 0.40
# to 0.66. Currents into the load in uA, early and final.
SEARCH_DECISIONS = (0, 1, 1, 0, 1, 1)
SEARCH_INPUTS    = (0.53, 0.595, 0.5625, 0.54625, 0.554375, 0.5503125)
SEARCH_CURRENTS  = ((100.2, 100.0), (250.0, 250.5), (245.0, 245.0), (101.0, 100.0), (240.0, 239.76),
                    (238.0, 238.0))


def trial_line(index: int, x, early: float, final: float, dout) -> str:
    return f"trial {index} {number_text(x)} {-1e-6 * early!r} {-1e-6 * final!r} {number_text(dout)}"


def nearby_text(decisions=SEARCH_DECISIONS, inputs=None, currents=SEARCH_CURRENTS, douts: dict = None,
                stage: str = "stage 0.00016 1.2 3.5", drift=STILL, end: bool = True, extra: list = (),
                lines: list = None) -> str:
    """douts: trial index to dout; lines: the trial lines in place of those built."""
    inputs = measure.bisection(decisions) if inputs is None else inputs
    text = [stage] if stage else []
    if lines is None:
        lines = [trial_line(index, x, early, final, (douts or {}).get(index, HIGH if decided else LOW))
                 for index, (decided, x, (early, final)) in enumerate(zip(decisions, inputs, currents), 1)]
    text += lines
    if drift is not None:
        text.append(" ".join(["drift"] + [repr(value) for value in drift]))
    if end:
        text.append("end")
    return "\n".join(text + list(extra)) + "\n"


def search_lines() -> list:
    return nearby_text().splitlines()[1:1 + NEARBY_TRIALS]


# ===========================================================================
# Nearby figures
# ===========================================================================

def test_nearby_limits_are_the_intended_values():
    assert (NEARBY_LOW, NEARBY_HIGH, NEARBY_TRIALS, LONG_NS) == (0.40, 0.66, 6, 30.0)
    assert NEARBY_MATCH == 1e-9


def test_bisection_by_hand():
    assert measure.bisection(SEARCH_DECISIONS) == pytest.approx(SEARCH_INPUTS, abs=1e-12)
    # a decision 1 lowers the upper bound, a decision 0 raises the lower one
    assert measure.bisection([1, 1]) == pytest.approx([0.53, 0.465], abs=1e-12)
    assert measure.bisection([0, 0]) == pytest.approx([0.53, 0.595], abs=1e-12)


def test_nearby_run_gives_its_figures():
    figures = nearby_figures(NEARBY_CASE.read_text())
    # decisions 1 0 1 1 0 1, so the bisection ends between trial 5 (0.473125,
    # decision 0) and trial 6 (0.4771875, echoed as 0.477188, decision 1)
    assert figures["under_ifs"] == pytest.approx(0.473125, abs=1e-12)
    assert figures["over_ifs"] == pytest.approx(0.4771875, abs=1e-12)
    # trial 5: |-0.00024398 - -0.000245727| / 0.000245727, against trial 2's
    # |-0.000243176 - -0.000243673| / 0.000243673 = 0.204 %
    assert figures["error_pct"] == pytest.approx(100 * 1.747e-6 / 245.727e-6, rel=1e-6)
    assert figures["error_pct"] > 100 * 0.497e-6 / 243.673e-6
    # trial 4 of the decision-1 trials: 0.033 / 124.516
    assert figures["over_error_pct"] == pytest.approx(100 * 0.033 / 124.516, rel=1e-6)


def test_nearby_figures_by_hand():
    # decision 0 at 0.53 and 0.54625: |100.2 - 100| / 100 = 0.2 %, |101 - 100| / 100 = 1 %;
    # decision 1: |250 - 250.5| / 250.5 = 0.1996 %, 0.24 / 239.76 = 0.1001 % and 0
    figures = nearby_figures(nearby_text())
    assert figures["error_pct"] == pytest.approx(1.0, rel=1e-9)
    assert figures["under_ifs"] == pytest.approx(0.54625, abs=1e-12)
    assert figures["over_ifs"] == pytest.approx(0.5503125, abs=1e-12)
    assert figures["over_error_pct"] == pytest.approx(100 * 0.5 / 250.5, rel=1e-9)
    assert set(figures) == {"error_pct", "under_ifs", "over_ifs", "over_error_pct"}


@pytest.mark.parametrize("order", ["largest first", "largest last"])
def test_nearby_error_is_the_largest_of_the_decision_0_trials(order):
    currents = list(SEARCH_CURRENTS)
    if order == "largest first":
        currents[0], currents[3] = (101.5, 100.0), (100.3, 100.0)
    else:
        currents[0], currents[3] = (100.3, 100.0), (101.5, 100.0)
    figures = nearby_figures(nearby_text(currents=currents))
    assert figures["error_pct"] == pytest.approx(1.5, rel=1e-9)
    assert figures["over_error_pct"] == pytest.approx(100 * 0.5 / 250.5, rel=1e-9)


@pytest.mark.parametrize("order", ["largest first", "largest last"])
def test_nearby_over_error_is_the_largest_of_the_decision_1_trials(order):
    currents = list(SEARCH_CURRENTS)
    currents[1], currents[4] = ((250.0, 251.0), (240.0, 240.5)) if order == "largest first" else \
        ((250.0, 250.5), (240.0, 242.0))
    expected = 100 * 1.0 / 251.0 if order == "largest first" else 100 * 2.0 / 242.0
    assert nearby_figures(nearby_text(currents=currents))["over_error_pct"] == pytest.approx(expected, rel=1e-9)


def test_overshoot_counts_like_undershoot():
    currents = list(SEARCH_CURRENTS)
    currents[3] = (99.0, 100.0)
    assert nearby_figures(nearby_text(currents=currents))["error_pct"] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("order", ["greatest first", "greatest last"])
def test_switching_point_picks_the_nearest_inputs(order):
    # a valid bisection always raises the decision-0 input and lowers the
    # decision-1 input, so the picks are tried on their own
    below = [(0.50, 0, 0.3), (0.52, 0, 0.1)]
    above = [(0.58, 1, 0.2), (0.56, 1, 0.05)]
    if order == "greatest first":
        below.reverse()
        above.reverse()
    figures = measure.search_figures(below + above)
    assert figures["under_ifs"] == 0.52 and figures["over_ifs"] == 0.56
    assert figures["error_pct"] == 0.3 and figures["over_error_pct"] == 0.2


@pytest.mark.parametrize("decided", [0, 1])
def test_search_without_a_switching_point_fails(decided):
    decisions = (decided,) * NEARBY_TRIALS
    with pytest.raises(BenchDataError, match=f"no switching point between 0.40 and 0.66 I_FS: every trial "
                                             f"decided {decided}"):
        nearby_figures(nearby_text(decisions=decisions))


def test_one_decision_of_the_other_kind_gives_a_switching_point():
    decisions = (1, 0, 0, 0, 0, 0)
    figures = nearby_figures(nearby_text(decisions=decisions))
    assert figures["over_ifs"] == pytest.approx(0.53) and figures["under_ifs"] == pytest.approx(0.5259375)


# ===========================================================================
# Nearby data checks
# ===========================================================================

@pytest.mark.parametrize("trial", [2, NEARBY_TRIALS])
@pytest.mark.parametrize("shift", [NEARBY_MATCH + STEP, -NEARBY_MATCH - STEP])
def test_input_just_off_the_bisection_fails(trial, shift):
    inputs = list(SEARCH_INPUTS)
    inputs[trial - 1] += shift
    with pytest.raises(BenchDataError, match=f"trial {trial}: input .* the bisection gives"):
        nearby_figures(nearby_text(inputs=inputs))


@pytest.mark.parametrize("shift", [0.9 * NEARBY_MATCH, -0.9 * NEARBY_MATCH])
def test_input_just_on_the_bisection_passes(shift):
    inputs = list(SEARCH_INPUTS)
    inputs[1] += shift
    assert nearby_figures(nearby_text(inputs=inputs))["error_pct"] == pytest.approx(1.0, rel=1e-9)


def test_input_as_echo_prints_it_passes():
    # ngspice's echo prints 0.5503125 as 0.550312; the next value up fails
    inputs = list(SEARCH_INPUTS)
    inputs[5] = "0.550312"
    assert nearby_figures(nearby_text(inputs=inputs))["over_ifs"] == pytest.approx(0.5503125, abs=1e-12)
    inputs[5] = "0.550313"
    with pytest.raises(BenchDataError, match="trial 6: input 0.550313 I_FS, the bisection gives 0.5503125"):
        nearby_figures(nearby_text(inputs=inputs))


def test_input_of_the_other_branch_fails():
    # trial 1 decided 0, so trial 2 lies above it; 0.465 is the input after a 1
    inputs = list(SEARCH_INPUTS)
    inputs[1] = 0.465
    with pytest.raises(BenchDataError, match="trial 2: input 0.465 I_FS, the bisection gives 0.595"):
        nearby_figures(nearby_text(inputs=inputs))


@pytest.mark.parametrize("trial", [1, 4])
@pytest.mark.parametrize("edge", [LOGIC_MARGIN, 1 - LOGIC_MARGIN])
def test_nearby_dout_just_inside_the_middle_band_fails(trial, edge):
    dout = VDD * edge + (STEP if edge < 0.5 else -STEP)
    with pytest.raises(BenchDataError, match=f"trial {trial}: decision output .* neither low nor high"):
        nearby_figures(nearby_text(douts={trial: dout}))


@pytest.mark.parametrize("edge", [LOGIC_MARGIN, 1 - LOGIC_MARGIN])
def test_nearby_dout_just_outside_the_middle_band_passes(edge):
    # trial 1 decided 0 and trial 2 decided 1
    trial = 1 if edge < 0.5 else 2
    dout = VDD * edge + (-STEP if edge < 0.5 else STEP)
    assert nearby_figures(nearby_text(douts={trial: dout}))["error_pct"] == pytest.approx(1.0, rel=1e-9)


def test_final_current_of_zero_fails():
    currents = list(SEARCH_CURRENTS)
    currents[2] = (245.0, 0.0)
    with pytest.raises(BenchDataError, match="trial 3: the final output current is 0"):
        nearby_figures(nearby_text(currents=currents))


@pytest.mark.parametrize("dropped", [0, 2, NEARBY_TRIALS - 1])
def test_missing_trial_fails(dropped):
    lines = search_lines()
    del lines[dropped]
    with pytest.raises(BenchDataError, match="out of order or repeated|5 trials, 6 expected"):
        nearby_figures(nearby_text(lines=lines))


def test_repeated_trial_fails():
    lines = search_lines()
    lines.insert(3, lines[2])
    with pytest.raises(BenchDataError, match="trial '3' where trial 4 is due"):
        nearby_figures(nearby_text(lines=lines))


def test_trials_out_of_order_fail():
    lines = search_lines()
    lines[1], lines[2] = lines[2], lines[1]
    with pytest.raises(BenchDataError, match="trial '3' where trial 2 is due"):
        nearby_figures(nearby_text(lines=lines))


def test_trial_past_the_count_fails():
    extra = trial_line(NEARBY_TRIALS + 1, 0.5484375, 100.0, 100.0, LOW)
    with pytest.raises(BenchDataError, match="7 trials, 6 expected"):
        nearby_figures(nearby_text(lines=search_lines() + [extra]))


@pytest.mark.parametrize("line", [
    # a failed ngspice measurement leaves its field out
    "trial 6 0.5503125 -0.000238 1.2",
    "trial 6 0.5503125 -0.000238 -0.000238 1.2 0",
    "trial 6x 0.5503125 -0.000238 -0.000238 1.2",
    "trial 6 0.5503125 -0.000238 abc 1.2",
    "trial 6 nan -0.000238 -0.000238 1.2",
    "stage 0.00016 1.2 3.5",
    "stage 0.00016 1.2",
    "sample err_low 0.38 -1e-4 0 0.6 0.6",
    "garbage",
])
def test_garbled_nearby_line_fails(line):
    lines = search_lines()
    lines[-1] = line
    with pytest.raises(BenchDataError):
        nearby_figures(nearby_text(lines=lines))


@pytest.mark.parametrize("field", [2, 3, 4, 5])
def test_garbled_trial_field_fails(field):
    lines = search_lines()
    words = lines[2].split()
    words[field] = "0.5x"
    lines[2] = " ".join(words)
    with pytest.raises(BenchDataError, match="line 4: '0.5x' is not a number"):
        nearby_figures(nearby_text(lines=lines))


def test_missing_nearby_end_marker_fails():
    with pytest.raises(BenchDataError, match="no end marker"):
        nearby_figures(nearby_text(end=False))


def test_nearby_data_after_end_fails():
    with pytest.raises(BenchDataError, match="after the end marker"):
        nearby_figures(nearby_text(extra=[search_lines()[0]]))


def test_missing_nearby_stage_line_fails():
    with pytest.raises(BenchDataError, match="'stage' line is missing"):
        nearby_figures(nearby_text(stage=None))


def test_empty_nearby_file_fails():
    with pytest.raises(BenchDataError, match="no end marker"):
        nearby_figures("")


# ===========================================================================
# Post scripts
# ===========================================================================

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def stage_config() -> dict:
    with (ROOT / "signoff" / "stage.toml").open("rb") as handle:
        config = tomllib.load(handle)
    with (ROOT / config["include"]).open("rb") as handle:
        limits = tomllib.load(handle)
    config["spec"] = config.get("spec", []) + limits.get("spec", [])
    return config


def post_command(bench: str) -> list:
    for entry in stage_config().get("bench", []):
        if entry["name"] == bench:
            return shlex.split(entry["post"])
    raise AssertionError(f"signoff/stage.toml has no bench '{bench}'")


def run_post(bench: str, folder: Path) -> subprocess.CompletedProcess:
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(post_command(bench), cwd=ROOT, env=environment, capture_output=True,
                          text=True)


def printed_figures(stdout: str) -> dict:
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"unexpected output line '{line}'"
        figures[match.group(1)] = float(match.group(2))
    return figures


POSTS = {"transfer": (TRANSFER_CASE, "transfer.dat", transfer_figures),
         "memory":   (MEMORY_CASE, "memory.dat", memory_figures),
         "settle":   (SETTLE_CASE, "settle.dat", settle_figures),
         "nearby":   (NEARBY_CASE, "nearby.dat", nearby_figures)}


@pytest.mark.parametrize("bench", POSTS)
def test_post_prints_figures_of_good_file(bench, tmp_path):
    case, data, figures_of = POSTS[bench]
    text = case.read_text()
    (tmp_path / data).write_text(text)

    result = run_post(bench, tmp_path)
    assert result.returncode == 0, result.stderr
    printed = printed_figures(result.stdout)
    expected = figures_of(text)
    assert set(printed) == set(expected)
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, rel=1e-5)


@pytest.mark.parametrize("bench", POSTS)
def test_post_prints_every_figure_of_its_rows(bench, tmp_path):
    case, data, _ = POSTS[bench]
    (tmp_path / data).write_text(case.read_text())
    rows = {entry["figure"].split(".", 1)[1] for entry in stage_config()["spec"]
            if entry["figure"].split(".", 1)[0] == bench}
    assert rows
    assert rows <= set(printed_figures(run_post(bench, tmp_path).stdout))


def nan_in_first_record(text: str) -> str:
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(("level ", "sample ", "trial ")))
    lines[index] = " ".join(lines[index].split()[:-1] + ["nan"])
    return "\n".join(lines) + "\n"


GARBLED = {
    "missing":   None,
    "truncated": lambda text: text[: len(text) // 2],
    "nan field": nan_in_first_record,
    "binary":    lambda text: "\udcff\udcfe\x00garbage",
    "empty":     lambda text: "",
}


@pytest.mark.parametrize("garbling", GARBLED)
@pytest.mark.parametrize("bench", POSTS)
def test_post_fails_on_bad_file(bench, garbling, tmp_path):
    case, data, _ = POSTS[bench]
    change = GARBLED[garbling]
    if change is not None:
        text = change(case.read_text())
        (tmp_path / data).write_bytes(text.encode("utf-8", errors="surrogateescape"))

    result = run_post(bench, tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_measure_needs_standard_library_only():
    # signoff runs the post scripts with the machine python3, not the venv
    tree = ast.parse(Path(measure.__file__).read_text())
    modules = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            modules |= {alias.name.split(".")[0] for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.level == 0:
            modules.add(node.module.split(".")[0])
    assert modules and modules <= sys.stdlib_module_names


def test_post_script_refuses_an_unknown_bench(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "benches/post.py", "nokit"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


# ===========================================================================
# Bias-line drift, in every bench
# ===========================================================================

def drift_text(bench: str, drift) -> str:
    if bench == "settle":
        return settle_text(drift=drift)
    if bench == "nearby":
        return nearby_text(drift=drift)
    return bench_text(bench_levels(bench), drift=drift)


def figures_of(bench: str, text: str) -> dict:
    return {"transfer": transfer_figures, "memory": memory_figures, "settle": settle_figures,
            "nearby": nearby_figures}[bench](text)


def moved(line: str, amount: float) -> tuple:
    values = list(STILL)
    values[2 * BIAS_LINES.index(line) + 1] += amount
    return tuple(values)


@pytest.mark.parametrize("bench", ["transfer", "memory", "settle", "nearby"])
@pytest.mark.parametrize("line", BIAS_LINES)
@pytest.mark.parametrize("sign", [1, -1])
def test_drift_just_past_limit_fails(bench, line, sign):
    with pytest.raises(BenchDataError, match=f"bias line {line} moved"):
        figures_of(bench, drift_text(bench, moved(line, sign * (DRIFT_LIMIT_V + STEP))))


@pytest.mark.parametrize("bench", ["transfer", "memory", "settle", "nearby"])
@pytest.mark.parametrize("line", BIAS_LINES)
@pytest.mark.parametrize("sign", [1, -1])
def test_drift_just_inside_limit_passes(bench, line, sign):
    assert figures_of(bench, drift_text(bench, moved(line, sign * (DRIFT_LIMIT_V - STEP))))


@pytest.mark.parametrize("order", [("vbf", "vth"), ("vth", "vbf")])
def test_drift_names_the_line_that_moved_most(order):
    small, large = order
    values = list(moved(small, 0.5 * DRIFT_LIMIT_V))
    values[2 * BIAS_LINES.index(large) + 1] -= 1.5 * DRIFT_LIMIT_V
    with pytest.raises(BenchDataError, match=f"bias line {large} moved by -1.50 mV"):
        transfer_figures(bench_text(bench_levels("transfer"), drift=tuple(values)))


@pytest.mark.parametrize("bench", ["transfer", "memory", "settle", "nearby"])
def test_missing_drift_line_fails(bench):
    with pytest.raises(BenchDataError, match="'drift' line"):
        figures_of(bench, drift_text(bench, None))


@pytest.mark.parametrize("bench", ["transfer", "memory", "settle", "nearby"])
def test_drift_line_with_a_value_missing_fails(bench):
    with pytest.raises(BenchDataError, match="'drift' line has 9 values, 10 expected"):
        figures_of(bench, drift_text(bench, STILL[:-1]))


@pytest.mark.parametrize("bench", ["transfer", "memory", "settle", "nearby"])
def test_garbled_drift_value_fails(bench):
    text = drift_text(bench, STILL).replace("drift 0.65", "drift 0.6x5", 1)
    with pytest.raises(BenchDataError, match="not a number"):
        figures_of(bench, text)
