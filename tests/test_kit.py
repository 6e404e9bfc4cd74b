# ---------------------------------------------------------------------------
# test_kit.py   kit paths, corners and the ngspice runner
# ---------------------------------------------------------------------------

import pytest

from hubradix import kit
from hubradix.kit import KitError, NgspiceError

NMOS_DECK = f"""nmos drain current at one bias point
{kit.mos_library("tt")}
vg  g  0  0.7
vd  d  0  0.6
xm  d  g  0  0  sg13_lv_nmos  w=2u  l=0.5u
.control
op
let idrain = -i(vd)
let ids    = @n.xm.nsg13_lv_nmos[ids]
print idrain
print ids
.endc
.end
"""

FAILING_MEASURE_DECK = f"""measure of a level that is never reached
{kit.mos_library("tt")}
vg  g  0  pulse(0 0.7 1n 1n 1n 5n 20n)
vd  d  0  0.6
xm  d  g  0  0  sg13_lv_nmos  w=2u  l=0.5u
.tran 0.1n 10n
.meas tran vpeak  max  v(g)
.meas tran tcross when v(g)=5 rise=1
.end
"""


# ===========================================================================
# Kit paths and corner libraries
# ===========================================================================

def test_unknown_kit_raises():
    with pytest.raises(KitError, match="nokit"):
        kit.kit_path("nokit")


def test_missing_kit_folder_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="missing"):
        kit.kit_path()


def test_corner_library_lines():
    assert kit.mos_library("tt") == ".lib cornerMOSlv.lib mos_tt"
    assert kit.mos_library("sf") == ".lib cornerMOSlv.lib mos_sf"
    assert kit.mos_library("tt", mismatch=True) == ".lib cornerMOSlv.lib mos_tt_mismatch"
    assert kit.cap_library() == ".lib cornerCAP.lib cap_typ"


@pytest.mark.parametrize("process", ["nokit", "TT", "ss_hot", ""])
def test_unknown_process_raises(process):
    with pytest.raises(KitError):
        kit.mos_library(process)


def test_unknown_cap_corner_raises():
    with pytest.raises(KitError):
        kit.cap_library("tt")


def test_library_sections_exist_in_kit():
    models = kit.kit_path() / "libs.tech" / "ngspice" / "models"
    for name, lines in (("cornerMOSlv.lib", [kit.mos_library(p) for p in kit.MOS_PROCESSES]),
                        ("cornerCAP.lib", [kit.cap_library(c) for c in kit.CAP_CORNERS])):
        sections = {line.split()[1] for line in (models / name).read_text().splitlines()
                    if line.lower().startswith(".lib ")}
        for line in lines:
            assert line.split()[2] in sections


# ===========================================================================
# Corners
# ===========================================================================

def test_stage_corners(stage_limits):
    corners = kit.read_corners(stage_limits)
    assert [corner.name for corner in corners] == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
    assert corners[0] == kit.Corner("tt", "tt", 27.0, 1.2)
    assert corners[1].process == "ss" and corners[1].temp == 85.0


def test_missing_limits_file_raises(tmp_path):
    with pytest.raises(KitError, match="not found"):
        kit.read_corners(tmp_path / "absent.limits.toml")


def test_garbled_limits_file_raises(tmp_path):
    path = tmp_path / "garbled.limits.toml"
    path.write_text('[[corner]]\nname = "tt\nprocess = tt\n')
    with pytest.raises(KitError, match="cannot be read"):
        kit.read_corners(path)


def test_limits_file_without_corner_raises(tmp_path):
    path = tmp_path / "empty.limits.toml"
    path.write_text('kind = "analog"\nkit = "ihp-sg13g2"\n')
    with pytest.raises(KitError, match="no \\[\\[corner\\]\\]"):
        kit.read_corners(path)


@pytest.mark.parametrize("entry", [
    'name = "tt"\nprocess = "tt"\ntemp = 27',
    'name = "tt"\nprocess = "nokit"\ntemp = 27\nvdd = 1.2',
    'name = "tt"\nprocess = "tt"\ntemp = "hot"\nvdd = 1.2',
])
def test_incomplete_corner_raises(tmp_path, entry):
    path = tmp_path / "bad.limits.toml"
    path.write_text(f"[[corner]]\n{entry}\n")
    with pytest.raises(KitError):
        kit.read_corners(path)


# ===========================================================================
# Log checks
# ===========================================================================

def test_figures_take_first_number():
    log = ("vpeak               =  7.000000e-01 at=  7.000000e-09\n"
           "idrain = 1.073637e-04\n"
           "Total analysis time (seconds) = 0.0039\n"
           "Stack = 0 bytes.\n"
           "No. of Data Rows : 120\n"
           "vd#branch                         -4.00308e-10\n")
    assert kit.parse_figures(log) == {"vpeak": 0.7, "idrain": 1.073637e-04}


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_conflicting_figures_raise(first, second):
    with pytest.raises(NgspiceError, match="twice"):
        kit.parse_figures(f"gain = {first}\ngain = {second}\n")


def test_non_finite_figure_raises():
    with pytest.raises(NgspiceError, match="not finite"):
        kit.parse_figures("gain = nan\n")


@pytest.mark.parametrize("line", [
    "Error: measure  tcross  when(WHEN) : out of interval",
    " .meas tran tcross when v(g)=5 rise=1 failed!",
    "ERROR, library file cornerMOSlv.lib, section definition mos_xx not found",
    'doAnalyses: TRAN:  Timestep too small; time = 5.00122e-15, timestep = 1.25e-24: trouble with node "vdd#branch"',
    "doAnalyses: iteration limit reached",
    "fatal error: cannot open file",
])
def test_fault_lines_are_found(line):
    assert kit.log_faults(f"Circuit: test\n{line}\nvpeak = 0.7\n") == [line.strip()]


def test_recovered_convergence_is_no_fault():
    log = ("Warning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\n"
           "Note: True gmin stepping completed\n"
           "settle.error_pct = 0.12\n")
    assert kit.log_faults(log) == []


# ===========================================================================
# Runner
# ===========================================================================

def test_drain_current_two_ways(tmp_path):
    folder = tmp_path / "nmos"
    figures = kit.run_ngspice(NMOS_DECK, folder)

    assert 50e-6 < figures["idrain"] < 200e-6
    assert figures["ids"] == pytest.approx(figures["idrain"], rel=0.01)

    deck = (folder / "deck.sp").read_text().splitlines()
    assert deck[1] == ".option seed=1"
    assert (folder / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")
    assert (folder / "run.log").is_file()


def test_existing_empty_folder_is_used(tmp_path):
    figures = kit.run_ngspice(NMOS_DECK.replace(".control", ".option seed=7\n.control"), tmp_path, seed=3)
    assert "ids" in figures

    deck = (tmp_path / "deck.sp").read_text()
    assert ".option seed=7" in deck and "seed=3" not in deck


def test_failing_measure_raises(tmp_path):
    with pytest.raises(NgspiceError, match="tcross|failed"):
        kit.run_ngspice(FAILING_MEASURE_DECK, tmp_path / "run")


def test_failing_measure_alone_raises(tmp_path):
    deck = FAILING_MEASURE_DECK.replace(".meas tran vpeak  max  v(g)\n", "")
    with pytest.raises(NgspiceError):
        kit.run_ngspice(deck, tmp_path / "run")


def test_deck_without_figure_raises(tmp_path):
    deck = NMOS_DECK.replace("print idrain\nprint ids\n", "")
    with pytest.raises(NgspiceError, match="no figure"):
        kit.run_ngspice(deck, tmp_path / "run")


def test_unknown_device_raises(tmp_path):
    deck = NMOS_DECK.replace("sg13_lv_nmos  w=2u", "no_such_nmos  w=2u")
    with pytest.raises(NgspiceError, match="exited"):
        kit.run_ngspice(deck, tmp_path / "run")


def test_missing_ngspice_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(NgspiceError, match="not on PATH"):
        kit.run_ngspice(NMOS_DECK, tmp_path / "run")


def test_runner_refuses_nokit(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        kit.run_ngspice(NMOS_DECK, tmp_path / "run", kit="nokit")


def test_run_past_its_limit_fails_with_tool_deck_and_limit(tmp_path):
    # a transient of ten million time points cannot finish in two seconds
    deck = NMOS_DECK.replace(".control", ".tran 1p 10u\n.control").replace("op\n", "run\n")
    with pytest.raises(NgspiceError, match=r"ngspice did not finish .*deck\.sp within its limit of 2 s"):
        kit.run_ngspice(deck, tmp_path / "run", limit_s=2)


def test_non_empty_folder_is_refused(tmp_path):
    (tmp_path / "old.log").write_text("left from an earlier run\n")
    with pytest.raises(NgspiceError, match="empty"):
        kit.run_ngspice(NMOS_DECK, tmp_path)
    assert not (tmp_path / "deck.sp").exists()
