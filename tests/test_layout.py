# ---------------------------------------------------------------------------
# test_layout.py   layout generator errors, ordering and determinism
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from hubradix.layout import LayoutError, generate
from hubradix.layout.channel import assign_tracks, interval
from hubradix.layout.rows import SlotBook
from hubradix.layout.netlist import parse_netlist
from hubradix.layout.placement import PLACEMENTS, Group, Placement, check, interleave, placement_for

CASES = Path(__file__).parent / "cases"

NMOS_CELL = """* one device
.subckt one d g s vss
XM1 d g s vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
.ends
"""


def write(folder: Path, text: str, name: str = "cell.spice") -> Path:
    path = folder / name
    path.write_text(text)
    return path


def assert_refused(tmp_path: Path, text: str, message: str):
    netlist = write(tmp_path, text)
    output = tmp_path / "out.gds"
    output.write_bytes(b"stale")
    with pytest.raises(LayoutError, match=message):
        generate(netlist, output)
    assert not output.exists()


# ===========================================================================
# Netlist errors
# ===========================================================================

def test_garbled_parameter_is_refused(tmp_path):
    assert_refused(tmp_path, NMOS_CELL.replace("l=0.5u", "l=0.5q"), "cannot read the value")


def test_garbled_line_is_refused(tmp_path):
    assert_refused(tmp_path, NMOS_CELL.replace("XM1", "RM1"), "cannot place")


def test_parameter_before_nets_is_refused(tmp_path):
    assert_refused(tmp_path, NMOS_CELL.replace("XM1 d g", "XM1 w=1u d g"), "must follow")


def test_unknown_model_is_refused(tmp_path):
    assert_refused(tmp_path, NMOS_CELL.replace("sg13_lv_nmos", "nokit_nmos"), "unknown device model")


def test_wrong_terminal_count_is_refused(tmp_path):
    assert_refused(tmp_path, NMOS_CELL.replace("XM1 d g s vss", "XM1 d g s"), "needs d g s b")


def test_multiplier_is_refused(tmp_path):
    assert_refused(tmp_path, NMOS_CELL.replace("m=1", "m=2"), "only m=1")


def test_parameter_that_cannot_be_drawn_is_refused(tmp_path):
    assert_refused(tmp_path, NMOS_CELL.replace("m=1", "m=1 nf=2"), "parameter nf cannot be drawn")


def test_finger_width_off_grid_is_refused(tmp_path):
    assert_refused(tmp_path, NMOS_CELL.replace("ng=1", "ng=3"), "does not split into 3 fingers")


def test_capacitor_below_minimum_is_refused(tmp_path):
    text = NMOS_CELL.replace(".ends", "XC1 d s cap_cmim w=1.1u l=5u m=1\n.ends")
    assert_refused(tmp_path, text, "w=1100 nm must be")


def test_missing_ends_is_refused(tmp_path):
    assert_refused(tmp_path, NMOS_CELL.replace(".ends\n", ""), "no .ends")


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="not found"):
        generate(tmp_path / "absent.spice", tmp_path / "out.gds")


def test_end_card_and_inline_comment_are_accepted():
    text = NMOS_CELL.replace("m=1", "m=1 ; unit device") + ".end\n"
    assert parse_netlist(text).devices[0].params["m"] == 1.0


def test_continuation_lines_are_joined():
    circuit = parse_netlist(NMOS_CELL.replace("sg13_lv_nmos w=2u", "sg13_lv_nmos\n+ w=2u"))
    assert circuit.devices[0].params["w"] == pytest.approx(2e-6)


# ===========================================================================
# Placement errors
# ===========================================================================

def mirror_text() -> str:
    return (CASES / "layout_mirror.spice").read_text()


def test_device_missing_from_placement_is_refused(tmp_path):
    extra = "XMM9 nm iin vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1\n.ends"
    assert_refused(tmp_path, mirror_text().replace(".ends", extra), "not placed: XMM9")


def test_placed_device_missing_from_netlist_is_refused(tmp_path):
    text = "\n".join(line for line in mirror_text().splitlines() if not line.startswith("XMM8"))
    assert_refused(tmp_path, text + "\n", "no device XMM8")


def test_label_net_missing_from_netlist_is_refused(tmp_path):
    assert_refused(tmp_path, mirror_text().replace(" nm ", " nx ").replace("XMCM iout vbc nm", "XMCM iout vbc nx"),
                   "net nm is not in the netlist")


def test_stage_table_places_every_device_of_the_stage_netlist():
    from hubradix.netlist import read_sizing, render

    circuit = parse_netlist(render("cm_stage.spice.j2", read_sizing()), "cm_stage.spice")
    placement_for(circuit)


def test_pmos_in_the_wrong_well_is_refused():
    circuit = parse_netlist(""".subckt two a vdd vss top
XP1 a a vdd top sg13_lv_pmos w=1u l=0.13u
XN1 a a vss vss sg13_lv_nmos w=1u l=0.13u
.ends
""")
    placement = Placement(nmos=(Group(("XN1",)),), pmos=(Group(("XP1",), well="vdd"),))
    with pytest.raises(LayoutError, match="well is vdd"):
        check(circuit, placement)


# ===========================================================================
# Ordering
# ===========================================================================

def test_interleave_gives_d_m_m_pattern_with_end_dummies():
    order = interleave([f"D{i}" for i in range(5)], [f"M{i}" for i in range(8)], ("L", "R"))
    pattern = "".join(name[0] for name in order)
    assert pattern == "LDMMDMMDMMDMMDR"
    assert order[1:-1].count("D0") == 1 and len(order) == 15


def test_slot_sharing_refuses_a_cycle_in_either_order():
    for first, second in (("a", "b"), ("b", "a")):
        book = SlotBook()
        assert book.take(0, first, upper=False)
        assert book.take(0, second, upper=True)
        assert book.take(500, second, upper=False)
        assert not book.take(500, first, upper=True)


def test_tracks_keep_the_lower_row_net_below():
    book = SlotBook()
    book.take(1000, "low", upper=False)
    book.take(1000, "high", upper=True)
    spans = {"high": interval([0, 1000]), "low": interval([1000, 3000])}
    levels = assign_tracks(spans, book.below)
    assert levels["low"] < levels["high"]


def test_quiet_net_is_lowest_and_clock_is_kept_two_tracks_above():
    spans = {net: interval([0, 500]) for net in ("g2", "clk", "n1", "n2", "n3")}
    levels = assign_tracks(spans, {}, ("g2",), ("clk",))
    assert levels["g2"] == 0
    assert levels["clk"] >= 3


def test_clock_waits_only_while_other_nets_are_ready():
    spans = {"g2": interval([0, 500]), "clk": interval([0, 500])}
    assert assign_tracks(spans, {}, ("g2",), ("clk",)) == {"g2": 0, "clk": 1}


# ===========================================================================
# Output
# ===========================================================================

def test_two_runs_give_the_same_gds(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    netlist = CASES / "layout_mirror.spice"
    exported = generate(netlist, Path("exported.gds"), cache=Path("cache"))
    cached = generate(netlist, Path("cached.gds"), cache=Path("cache"))
    assert exported.path.read_bytes() == cached.path.read_bytes()
    assert exported.area_um2 > 0


# ===========================================================================
# Supply rails, wide and guarded tracks of the stage
# ===========================================================================

def stage_shapes():
    from hubradix.netlist import read_sizing, render

    circuit = parse_netlist(render("cm_stage.spice.j2", read_sizing()), "cm_stage.spice")
    return circuit


def test_stage_wide_and_quiet_nets_are_in_the_table():
    placement = placement_for(stage_shapes())
    assert {"iin", "iout", "nd", "nm"} <= set(placement.wide)
    assert "g2" in placement.quiet


def test_wide_tracks_keep_their_placeholders_adjacent():
    spans = {"a": (0, 5000), "a#1": (0, 5000), "a#2": (0, 5000), "b": (1000, 3000), "c": (0, 9000)}
    below = {"a": {"a#1"}, "a#1": {"a#2"}}
    levels = assign_tracks(spans, below, first=("a#1", "a#2"))
    assert [levels["a#1"], levels["a#2"]] == [levels["a"] + 1, levels["a"] + 2]


# ===========================================================================
# PCell export: the kit's PCell library writes preprocessed modules under
# fixed names in the temporary folder, so each export needs its own one
# ===========================================================================

def test_each_export_gets_its_own_temporary_folder(tmp_path, monkeypatch):
    import subprocess

    from hubradix.layout import pcells

    seen = []

    def fake_run(command, env, cwd, **kwargs):
        seen.append((env["TMPDIR"], cwd))
        return subprocess.CompletedProcess(command, 1, "", "stopped by the test")

    monkeypatch.setattr(pcells.subprocess, "run", fake_run)
    variant = pcells.Variant("nmos", (("w", 2000), ("l", 500), ("ng", 1)))
    for _ in range(2):
        with pytest.raises(LayoutError, match="stopped by the test"):
            pcells.export([variant], work=tmp_path)
    (first, first_cwd), (second, second_cwd) = seen
    assert first != second
    assert Path(first).parent == Path(first_cwd)
    assert Path(second).parent == Path(second_cwd)
    assert Path(first).is_relative_to(tmp_path) and Path(second).is_relative_to(tmp_path)


def test_export_past_its_limit_fails_with_tool_script_and_limit(tmp_path):
    # klayout takes longer than a tenth of a second to start
    from hubradix.layout import pcells

    variant = pcells.Variant("nmos", (("w", 2000), ("l", 500), ("ng", 1)))
    with pytest.raises(LayoutError, match=r"klayout did not finish the PCell export "
                                          r"klayout_export\.py within its limit of 0\.1 s"):
        pcells.export([variant], work=tmp_path, limit_s=0.1)


def test_exports_running_at_once_all_succeed(tmp_path):
    # A smoke test only: run on this machine without the private folder, four
    # exports at once still passed, so the race is guarded by the test above.
    from concurrent.futures import ThreadPoolExecutor

    from hubradix.layout import pcells

    variant = pcells.Variant("nmos", (("w", 2000), ("l", 500), ("ng", 1)))
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda index: pcells.export([variant], work=tmp_path / str(index)),
                                range(4)))
    assert all(variant in result for result in results)


# ===========================================================================
# Stubs of nets that carry the stage current
# ===========================================================================

def fake_tile(name: str, nets: dict, fingers: int, wide: tuple = ()):
    from hubradix.layout.geometry import Rect
    from hubradix.layout.netlist import Device
    from hubradix.layout.pcells import DeviceCell
    from hubradix.layout.tiles import plan_mos

    pitch = 900
    strips = [Rect(index * pitch, 0, index * pitch + 160, 4000) for index in range(fingers + 1)]
    gates = [Rect(index * pitch + 300, -180, index * pitch + 600, 4180) for index in range(fingers)]
    cell = DeviceCell(None, None, Rect(0, 0, fingers * pitch + 160, 4000), strips, gates,
                      Rect(0, -180, fingers * pitch + 160, 4180))
    device = Device(name, "sg13_lv_nmos", dict(nets, b="vss"),
                    {"w": 4e-6 * fingers, "l": 0.3e-6, "ng": fingers, "m": 1}, 1)
    return plan_mos(device, cell, "vss", wide)


def cascode_tile(fingers: int, wide: tuple):
    return fake_tile("XMCM", {"d": "iout", "g": "vbc", "s": "nm"}, fingers, wide)


@pytest.mark.parametrize("fingers, stubs", [(1, 1), (2, 1), (3, 2), (18, 9), (30, 15)])
def test_wide_net_gets_one_stub_for_every_two_fingers(fingers, stubs):
    tile = cascode_tile(fingers, ("nm", "iout"))
    nets = [stub.net for stub in tile.stubs]
    assert nets.count("nm") == stubs and nets.count("iout") == stubs and nets.count("vbc") == 1
    # source and drain stubs alternate, so both spread along the device
    assert [net for net in nets if net != "vbc"] == ["nm", "iout"] * stubs


def test_narrow_net_keeps_one_stub():
    tile = cascode_tile(30, ("iout",))
    nets = [stub.net for stub in tile.stubs]
    assert nets.count("nm") == 1 and nets.count("iout") == 15


def test_stage_cascodes_carry_equal_current_per_stub():
    # per-stub current of MCD (diode current) and MCM (r times it)
    from hubradix.layout.netlist import read_netlist
    from hubradix.layout.tiles import stub_count

    circuit = read_netlist(Path(__file__).resolve().parents[1] / "views" / "cm_stage.spice")
    mcd, mcm = circuit.device("XMCD"), circuit.device("XMCM")
    wide = PLACEMENTS["cm_stage"].wide
    ratio = int(mcm.params["ng"]) / int(mcd.params["ng"])
    per_stub = {"MCD": 1 / stub_count(mcd, "nd", wide), "MCM": ratio / stub_count(mcm, "nm", wide)}
    assert per_stub["MCM"] == pytest.approx(per_stub["MCD"], rel=0.07)


# ===========================================================================
# Shield track above the held gate
# ===========================================================================

@pytest.mark.parametrize("other", ["nd", "zz"])
def test_shield_takes_the_track_above_the_quiet_net(other):
    # the shield wins whether the other net sorts before or after it
    spans = {"g2": (0, 10000), "vss": (0, 20000), other: (0, 10000)}
    assert assign_tracks(spans, {}, ("g2",), shields=("vss",)) == {"g2": 0, "vss": 1, other: 2}


def test_without_shield_left_edge_order_fills_the_track_above():
    spans = {"g2": (0, 10000), "vss": (0, 20000), "nd": (0, 10000)}
    assert assign_tracks(spans, {}, ("g2",)) == {"g2": 0, "nd": 1, "vss": 2}


def test_shield_that_must_wait_does_not_block_the_channel():
    spans = {"g2": (0, 10000), "vss": (0, 20000), "nd": (0, 10000)}
    levels = assign_tracks(spans, {"nd": {"vss"}}, ("g2",), shields=("vss",))
    assert levels["g2"] == 0 and levels["nd"] < levels["vss"]


def test_stage_layout_puts_vss_above_g2():
    placement = PLACEMENTS["cm_stage"]
    assert placement.quiet == ("g2",) and placement.shields == ("vss",)


def mirror_tiles(pattern: str) -> list:
    diode = {"d": "nd", "g": "iin", "s": "vss"}
    mirror = {"d": "nm", "g": "g2", "s": "vss"}
    return [fake_tile(f"X{index}", diode if kind == "D" else mirror, 1) for index, kind in enumerate(pattern)]


def test_held_gate_stubs_sit_beside_diode_drains_and_never_beside_its_gate():
    from hubradix.layout.rows import neutralise

    tiles = mirror_tiles("DMMDMMD")
    neutralise(tiles, ("g2",))
    order = [stub.net for tile in tiles for stub in tile.stubs]
    assert order == ["iin", "nd", "g2", "nm", "nm", "g2", "nd", "iin", "nm", "g2", "g2", "nm", "iin", "nd"]
    for index, net in enumerate(order):
        if net == "g2":
            assert "iin" not in {order[index - 1], order[index + 1]}
    # the gate stubs beside a diode drain run on past their track
    from hubradix.layout import rules
    reaching = [stub.net for tile in tiles for stub in tile.stubs if stub.reach == rules.NEUTRAL_REACH]
    assert reaching == ["g2", "g2"] and rules.NEUTRAL_REACH > 0


def test_stage_mirror_has_six_gate_stubs_beside_diode_drains():
    from hubradix.layout.rows import neutralise

    tiles = mirror_tiles("DMMDMMDMMDMMDMMD")
    neutralise(tiles, ("g2",))
    assert sum(stub.reach > 0 for tile in tiles for stub in tile.stubs) == 6


def test_gate_stub_stops_short_of_an_upper_stub_at_its_slot():
    from hubradix.layout import rules
    from hubradix.layout.geometry import Rect
    from hubradix.layout.rows import Frame
    from hubradix.layout.tiles import Stub, Tile
    from hubradix.layout.wiring import plan_routes

    class Row:
        def __init__(self, upper, tiles):
            self.upper, self.tiles = upper, tiles

        def frame(self):
            return Frame(0, 0, self.upper)

        def rail_centre(self):
            return 0

    def tile(stub):
        return Tile("X", "vss", [stub], (0, 0), 0)

    tracks = {"g2": 5000, "up": 6500}
    spans = {net: (0, 20000) for net in tracks}
    for upper_x, expected in ((4000, 5000 + rules.VIA_REACH + 2000),
                              (1000, 6500 - rules.VIA_REACH - rules.M2_SPACE)):
        held = Stub("g2", True, [2000], slot=1000, reach=2000)
        other = Stub("up", True, [-9000], slot=upper_x)
        routes = plan_routes((Row(False, [tile(held)]), Row(True, [tile(other)])), [], tracks, spans)
        wire = next(rect for layer, rect in routes["g2"].wires if layer == rules.METAL2)
        assert wire.y1 == expected
