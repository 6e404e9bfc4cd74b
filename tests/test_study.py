# ---------------------------------------------------------------------------
# test_study.py   deck variants of the tolerance study
# ---------------------------------------------------------------------------

import pytest

from hubradix import study
from hubradix.study import StudyError

DECK = """* run at tt
.include cells.spice
.option klu reltol=1e-4 method=gear rshunt=1e12 trtol=1
xpre   npre  nin   phi2  dpre  vbf  vdd   0  cm_stage
xdut   iin   iout  phi1  ddut  vbf  vddd  0  cm_stage
xload  nload nlout phi2  dload vbf  vdd   0  cm_stage
.end
"""

CELLS = """* extracted
.subckt cm_stage a b c
X0 a b c c sg13_lv_nmos w=1u
+ l=0.13u
X1 b a c c sg13_lv_pmos w=2u l=0.13u
R0 a b 10
C0 a c 1f
R1 b c 20
.ends
"""

SCHEMATIC = """* schematic
.subckt cm_stage a b c
XM1 a b c c sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_options_replaced():
    deck = study.with_options(DECK, "reltol=1e-4 trtol=7")
    assert ".option klu reltol=1e-4 trtol=7\n" in deck and "trtol=1" not in deck


@pytest.mark.parametrize("deck", [DECK.replace(".option klu", ".option"), DECK + ".option klu trtol=3\n"])
def test_options_line_missing_or_repeated_fails(deck):
    with pytest.raises(StudyError, match="not exactly one"):
        study.with_options(deck, "trtol=7")


def test_reordered_keeps_every_element():
    shuffled = study.reordered(CELLS, 3)
    assert sorted(shuffled.splitlines()) == sorted(CELLS.splitlines())
    lines = shuffled.splitlines()
    # the continuation line stays right below its element
    assert lines[lines.index("X0 a b c c sg13_lv_nmos w=1u") + 1] == "+ l=0.13u"
    assert lines[1].startswith(".subckt") and lines[-1] == ".ends"


def test_reordered_changes_the_order():
    orders = {study.reordered(CELLS, seed) for seed in range(1, 6)}
    assert len(orders) > 1


def test_reordered_without_ends_fails():
    with pytest.raises(StudyError, match="no .ends"):
        study.reordered(CELLS.replace(".ends\n", ""), 1)


@pytest.mark.parametrize("which, changed", [("both", {"xpre", "xload"}), ("load", {"xload"})])
def test_neighbours_on_schematic(which, changed):
    deck = study.with_neighbours(DECK, which, SCHEMATIC)
    ends = {line.split()[0]: line.split()[-1] for line in deck.splitlines() if line.startswith("x")}
    assert {name for name, cell in ends.items() if cell == "cm_stage_nb"} == changed
    assert ends["xdut"] == "cm_stage"
    assert deck.count(".subckt cm_stage_nb a b c") == 1


def test_neighbours_without_schematic_cell_fails():
    with pytest.raises(StudyError, match="not one .subckt"):
        study.with_neighbours(DECK, "both", SCHEMATIC.replace("cm_stage", "other"))


# ===========================================================================
# Comparison against the signoff run
# ===========================================================================

def test_limits_of_the_stage_rows():
    limits = study.row_limits()
    assert limits["gain"] == (1.45, 1.75) and limits["error_pct"] == (None, 0.2)
    assert limits["sat_margin_mv"] == (0, None)
    # stretch and Monte Carlo rows are left out
    assert "area_um2" not in limits and "dnl_lsb" not in limits


@pytest.mark.parametrize("value, expected", [(1.50, 0.05), (1.70, 0.05), (1.46, 0.01), (1.74, 0.01), (1.80, -0.05)])
def test_margin_to_the_nearer_limit(value, expected):
    # the nearer limit is taken from either side, and a value outside is negative
    assert study.margin(value, 1.45, 1.75) == pytest.approx(expected)


def test_margin_without_limit_fails():
    with pytest.raises(StudyError, match="without a limit"):
        study.margin(1.0, None, None)


def test_change_against_a_tenth_of_the_margin():
    limits = {"error_pct": (None, 0.2), "decision_ns": (None, None)}
    reference = {"error_pct": 0.1, "stress_v": 1.6}
    # margin 0.1, so a tenth is 0.01: just inside and just past, both signs
    kept = {row[0]: row[5] for row in study.compare({"error_pct": 0.1099}, reference, limits)}
    assert kept == {"error_pct": True}
    assert not study.compare({"error_pct": 0.1101}, reference, limits)[0][5]
    assert not study.compare({"error_pct": 0.0899}, reference, limits)[0][5]
    # a figure without a row is not compared, a missing one is not kept
    rows = study.compare({}, reference, limits)
    assert [(row[0], row[2], row[5]) for row in rows] == [("error_pct", None, False)]


def test_garbled_figure_line_fails():
    assert study.read_figures("gain = 1.5\nnonlin_pct = 0.2\n") == {"gain": 1.5, "nonlin_pct": 0.2}
    with pytest.raises(StudyError, match="unreadable figure line"):
        study.read_figures("gain = 1.5x\n")
