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


# ===========================================================================
# Channel order of the analog nets and the shield above the held gate
# ===========================================================================

@pytest.mark.parametrize("first_upper", [True, False])
def test_shield_never_shares_a_slot_above_a_signal_net(first_upper):
    # either row may take the slot first
    book = SlotBook(shields=("vss",), quiet=("g2",))
    first, second = (("vss", True), ("nm", False)) if first_upper else (("nm", False), ("vss", True))
    assert book.take(1000, first[0], upper=first[1])
    assert not book.take(1000, second[0], upper=second[1])
    assert "nm" not in book.below


def test_shield_may_share_a_slot_above_the_quiet_net():
    book = SlotBook(shields=("vss",), quiet=("g2",))
    assert book.take(1000, "g2", upper=False)
    assert book.take(1000, "vss", upper=True)
    assert book.below == {"g2": {"vss"}}


def test_shield_below_a_signal_net_is_still_allowed():
    book = SlotBook(shields=("vss",), quiet=("g2",))
    assert book.take(1000, "vss", upper=False)
    assert book.take(1000, "nm", upper=True)


@pytest.mark.parametrize("order, expected", [(("nd", "nm"), ("nd", "nm")), (("nm", "nd"), ("nm", "nd"))])
def test_ordered_nets_take_tracks_in_their_order(order, expected):
    # both overlap, and nm starts further left, which left-edge packing would
    # put first
    spans = {"nm": (0, 9000), "nd": (4000, 9000), "other": (1000, 2000)}
    levels = assign_tracks(spans, {}, order=order)
    assert levels[expected[0]] < levels[expected[1]]
    # a net outside the order still packs beside nd, left of it
    assert levels["other"] == levels["nd"]


@pytest.mark.parametrize("order, message", [(("nd",), None), (("nx",), "net nx is not in the netlist")])
def test_order_net_missing_from_netlist_is_refused(order, message):
    from dataclasses import replace

    circuit = stage_shapes()
    placement = replace(placement_for(circuit), order=order)
    if message is None:
        check(circuit, placement)
        return
    with pytest.raises(LayoutError, match=message):
        check(circuit, placement)


def test_order_gives_way_to_the_slot_order():
    spans = {"nm": (0, 9000), "nd": (4000, 9000)}
    levels = assign_tracks(spans, {"nm": {"nd"}}, order=("nd", "nm"))
    assert levels["nm"] < levels["nd"]


@pytest.mark.parametrize("wide", [True, False])
def test_wide_net_does_not_pack_beside_the_quiet_net(wide):
    # a wide net's placeholder would take the shield's track above g2
    spans = {"g2": (0, 4000), "a": (6000, 9000), "vss": (0, 9000)}
    below = {}
    first = ()
    if wide:
        spans.update({"a#1": (6000, 9000), "a#2": (6000, 9000)})
        below = {"a": {"a#1"}, "a#1": {"a#2"}}
        first = ("a#1", "a#2")
    levels = assign_tracks(spans, below, ("g2",), first=first, shields=("vss",))
    assert levels["vss"] == levels["g2"] + 1
    assert (levels["a"] == levels["g2"]) is not wide


def stage_levels(tmp_path, mirror_units: int) -> list:
    import hubradix.layout.builder as builder
    from hubradix.netlist import read_sizing, render

    seen = []
    original = builder.assign_tracks

    def spy(*args, **kwargs):
        levels = original(*args, **kwargs)
        seen.append(levels)
        return levels

    sizing = read_sizing()
    sizing["mirror"]["mirror_units"] = mirror_units
    netlist = write(tmp_path, render("cm_stage.spice.j2", sizing), "cm_stage.spice")
    try:
        builder.assign_tracks = spy
        generate(netlist, tmp_path / "stage.gds", cache=Path(__file__).resolve().parents[1] / "build" / "layout"
                 / "pcells")
    finally:
        builder.assign_tracks = original
    assert seen
    return seen


@pytest.mark.parametrize("mirror_units", [10, 14, 8])
def test_stage_keeps_its_analog_channel_order(tmp_path, mirror_units):
    # g2, the vss shield, then nd, nm and iin, in the design and with the
    # mirror widths of the two planted gain faults
    for levels in stage_levels(tmp_path, mirror_units):
        # the shield right above g2 and nd right above the shield, where the
        # held gate's stubs reach it
        assert levels["vss"] == levels["g2"] + 1 and levels["nd"] == levels["vss"] + 1
        assert levels["nd"] < levels["nm"] < levels["iin"]


# Listed miss: the spaced clock-buffer and latch stubs of 2026-12-22 moved
# the reference switch MRO over the latch, whose stubs then hold iout above
# tail and x2, so iout lies above nm and iin ("cm_stage: first hand sizing",
# section 9.4). The sign-off of that layout met every row that the order of
# the first sign-off met.
@pytest.mark.xfail(strict=True, reason="listed miss: iout lies above nm and iin since the spaced clock-buffer "
                                       "stubs; the order of the first sign-off is not kept")
def test_stage_keeps_the_analog_order_of_the_first_sign_off(tmp_path):
    # g2, the vss shield, then nd, iout, nm, iin and nf
    for levels in stage_levels(tmp_path, 10):
        order = sorted(("g2", "vss", "nd", "iout", "nm", "iin", "nf"), key=lambda net: (levels[net], net))
        assert order == ["g2", "vss", "nd", "iout", "nm", "iin", "nf"]


# ===========================================================================
# Spaced stubs and nets alone in their slots
# ===========================================================================

@pytest.mark.parametrize("spaced, gap", [(False, 420), (True, 840)])
def test_spaced_tile_leaves_a_free_slot_between_its_stubs(spaced, gap):
    from hubradix.layout import rules
    from hubradix.layout.rows import assign_slots

    tile = fake_tile("XMIN2", {"d": "dly1", "g": "phib", "s": "vss"}, 1)
    tile.stubs.append(type(tile.stubs[0])("nh", True, list(tile.stubs[0].bars)))
    if spaced:
        tile.pitch = 2 * rules.SLOT_PITCH
    assign_slots(tile, 0, SlotBook(), upper=False)
    slots = [stub.slot for stub in tile.stubs]
    assert [b - a for a, b in zip(slots, slots[1:])] == [gap] * (len(slots) - 1)
    assert rules.SLOT_PITCH == 420


@pytest.mark.parametrize("lone_row", ["lower", "upper"])
def test_net_alone_shares_no_slot_with_another_net(lone_row):
    book = SlotBook(alone=("dly1",))
    low, high = ("dly1", "hold") if lone_row == "lower" else ("hold", "dly1")
    assert book.take(1000, low, upper=False)
    assert not book.take(1000, high, upper=True)
    assert book.take(2000, "a", upper=False) and book.take(2000, "b", upper=True)


def test_net_alone_may_share_a_slot_with_its_own_stub():
    book = SlotBook(alone=("dly1",))
    assert book.take(1000, "dly1", upper=False)
    assert book.take(1000, "dly1", upper=True)


def test_spaced_device_outside_its_group_is_refused():
    circuit = parse_netlist(""".subckt two a b vss
XN1 a b vss vss sg13_lv_nmos w=1u l=0.13u
XN2 b a vss vss sg13_lv_nmos w=1u l=0.13u
.ends
""")
    placement = Placement(nmos=(Group(("XN1",), spaced=("XN2",)), Group(("XN2",))), pmos=())
    with pytest.raises(LayoutError, match="spaced devices outside their group: XN2"):
        check(circuit, placement)


def test_net_alone_missing_from_netlist_is_refused():
    circuit = parse_netlist(""".subckt two a b vss
XN1 a b vss vss sg13_lv_nmos w=1u l=0.13u
.ends
""")
    placement = Placement(nmos=(Group(("XN1",)),), pmos=(), alone=("dly1",))
    with pytest.raises(LayoutError, match="net dly1 is not in the netlist"):
        check(circuit, placement)


def test_stage_clock_buffer_nets_share_no_slot():
    import hubradix.layout.builder as builder

    seen = []
    original = builder.place_row

    def spy(row, book):
        original(row, book)
        seen.append(row)

    circuit = stage_shapes()
    try:
        builder.place_row = spy
        builder.build(circuit, placement_for(circuit), Path(__file__).resolve().parents[1] / "build" / "layout"
                      / "pcells")
    finally:
        builder.place_row = original
    lower, upper = seen[:2]
    slots = [{stub.slot: stub.net for tile in row.tiles for stub in tile.stubs if stub.up} for row in (lower, upper)]
    for net in PLACEMENTS["cm_stage"].alone:
        for mine, other in (slots, slots[::-1]):
            for x, name in mine.items():
                if name == net and x in other:
                    assert other[x] == net
    spaced = {name for group in PLACEMENTS["cm_stage"].nmos + PLACEMENTS["cm_stage"].pmos for name in group.spaced}
    assert {"XMIN2", "XMHN2", "XMIP2", "XMHP2"} <= spaced
    for tile in lower.tiles + upper.tiles:
        assert tile.pitch == (840 if tile.name in spaced else 420)


# ===========================================================================
# Finger widths and the instance budget
# ===========================================================================

@pytest.mark.parametrize("width, fingers, message", [
    ("10u", 1, None),
    ("10.005u", 1, "wider than the 10000 nm"),
    ("20.01u", 2, "wider than the 10000 nm"),
    ("20u", 2, None),
])
def test_finger_width_stays_within_the_model_range(width, fingers, message):
    from hubradix.layout.netlist import Device
    from hubradix.layout.rows import mos_variant

    device = Device("XM1", "sg13_lv_pmos", {"d": "a", "g": "b", "s": "vdd", "b": "vdd"},
                    {"w": float(width[:-1]) * 1e-6, "l": 0.5e-6, "ng": fingers, "m": 1}, 1)
    if message is None:
        assert dict(mos_variant(device).params)["ng"] == fingers
        return
    with pytest.raises(LayoutError, match=message):
        mos_variant(device)


# Listed miss: 110 instances need fingers past the model's valid width of
# 10 um at the present device widths ("hub-radix sign-off cost and simulator
# tolerances", section 6.1).
@pytest.mark.xfail(strict=True, reason="listed miss: the stage holds 187 fingers, and the least with "
                                       "fingers of at most 10 um is 145")
def test_stage_has_at_most_110_device_fingers():
    # the extraction keeps every finger as its own transistor instance
    circuit = stage_shapes()
    fingers = sum(int(device.params["ng"]) for device in circuit.devices if device.is_mos)
    assert fingers <= 110
