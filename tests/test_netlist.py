# ---------------------------------------------------------------------------
# test_netlist.py   sizing file, stage netlist and bench rendering
# ---------------------------------------------------------------------------

import contextlib
import copy
import json
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from hubradix.kit import NgspiceError, run_ngspice
from hubradix.netlist import SIZING, SizingError, read_sizing, render
from hubradix.netlist.benches import (bias_radix, DUT_PORTS, memory_deck, nearby_deck, own_header, settle_deck,
                                      stress_pairs, transfer_deck)

ROOT  = Path(__file__).resolve().parents[1]
PORTS = "iin iout phi dout vbf vbr vbc vbp vth vdd vss".split()

KIT_MODELS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "cap_cmim": 2}

LEVEL_DECKS = {"transfer": transfer_deck, "memory": memory_deck}


# ===========================================================================
# Helpers
# ===========================================================================

def toml_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise TypeError(f"no TOML form for {value!r}")


def write_sizing(path: Path, sizing: dict) -> Path:
    lines = []
    for table, entries in sizing.items():
        lines.append(f"[{table}]")
        lines += [f"{key} = {toml_value(value)}" for key, value in entries.items()]
        lines.append("")
    path.write_text("\n".join(lines))

    # the writer must round-trip, or a test would judge a different file
    with path.open("rb") as handle:
        assert tomllib.load(handle) == sizing
    return path


def bench_deck(bench: str, sizing: dict, stage: str) -> str:
    if bench == "settle":
        return settle_deck(sizing, stage)
    if bench == "nearby":
        return nearby_deck(sizing)
    return LEVEL_DECKS[bench](sizing)


def device_lines(netlist: str) -> list:
    return [line.split() for line in netlist.splitlines() if line[:1].upper() == "X"]


def um(value) -> str:
    return f"{value:g}u"


def size_fields() -> list:
    """(table, entry, key) of every width and length in the sizing file."""
    sizing = read_sizing()
    fields = []
    for table in ("device", "capacitor"):
        for name in sizing[table]:
            fields += [(table, name, key) for key in ("w", "l")]
    fields += [("mirror", None, key) for key in ("unit_w", "unit_l")]
    fields += [("cascode", None, key) for key in ("unit_w", "unit_l")]
    return fields


def set_size(sizing: dict, field: tuple, value) -> dict:
    sizing = copy.deepcopy(sizing)
    table, name, key = field
    (sizing[table][name] if name else sizing[table])[key] = value
    return sizing


def field_id(field: tuple) -> str:
    return ".".join(part for part in field if part)


BAD_SIZES = [0, -1.0, "2u"]


# ===========================================================================
# Sizing file
# ===========================================================================

def test_missing_sizing_file_raises(tmp_path):
    with pytest.raises(SizingError, match="not found"):
        read_sizing(tmp_path / "cm_stage.toml")


@pytest.mark.parametrize("text", ["[stage\nradix = 1.6\n", "[stage]\nradix = \n", "radix 1.6\n",
                                  "[stage]\nradix = 1.6\nradix = 1.7\n"])
def test_garbled_sizing_file_raises(tmp_path, text):
    path = tmp_path / "cm_stage.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match="not valid TOML"):
        read_sizing(path)


def test_binary_sizing_file_raises(tmp_path):
    path = tmp_path / "cm_stage.toml"
    path.write_bytes(b"\xff\xfe[stage]\x00radix = 1.6\n")
    with pytest.raises(SizingError):
        read_sizing(path)


def real_tables() -> list:
    tables = []
    for table in read_sizing():
        tables.append(pytest.param(table, id=table))
    return tables


@pytest.mark.parametrize("table", real_tables())
def test_sizing_file_lacking_a_table_raises(tmp_path, table):
    sizing = read_sizing()
    del sizing[table]
    path = write_sizing(tmp_path / "cm_stage.toml", sizing)

    with pytest.raises(SizingError, match=table):
        sizing = read_sizing(path)
        stage = render("cm_stage.spice.j2", sizing)
        transfer_deck(sizing)
        memory_deck(sizing)
        settle_deck(sizing, stage)


def test_real_sizing_file_reads():
    sizing = read_sizing(SIZING)
    assert sizing["mirror"]["diode_units"] > 0
    assert sizing["mirror"]["mirror_units"] > 0


# ===========================================================================
# Size filter and undefined values
# ===========================================================================

@pytest.mark.parametrize("field", size_fields(), ids=field_id)
def test_bad_device_size_raises(field):
    sizing = read_sizing()
    for value in BAD_SIZES:
        with pytest.raises(SizingError, match="not a positive number"):
            render("cm_stage.spice.j2", set_size(sizing, field, value))


def bench_size_fields() -> list:
    sizing = read_sizing()
    return [("bias", None, key) for key in sizing["bias"] if key.endswith(("_w", "_l"))]


@pytest.mark.parametrize("deck", LEVEL_DECKS)
@pytest.mark.parametrize("field", bench_size_fields(), ids=field_id)
def test_bad_bench_size_raises(field, deck):
    sizing = read_sizing()
    for value in BAD_SIZES:
        with pytest.raises(SizingError, match="not a positive number"):
            LEVEL_DECKS[deck](set_size(sizing, field, value))


@pytest.mark.parametrize("value", [0, -1, 1.5, "two"])
def test_bad_finger_count_raises(value):
    sizing = read_sizing()
    sizing["device"]["MS"]["ng"] = value
    with pytest.raises(SizingError):
        render("cm_stage.spice.j2", sizing)


MISSING_VALUES = [
    pytest.param("device", "MS", "cm_stage.spice.j2", id="device.MS"),
    pytest.param("capacitor", "CH", "cm_stage.spice.j2", id="capacitor.CH"),
    pytest.param("mirror", "diode_units", "cm_stage.spice.j2", id="mirror.diode_units"),
    pytest.param("stage", "beta", "transfer", id="stage.beta-transfer"),
    pytest.param("stage", "radix", "transfer", id="stage.radix-transfer"),
    pytest.param("stage", "beta", "memory", id="stage.beta-memory"),
    pytest.param("stage", "radix", "memory", id="stage.radix-memory"),
    pytest.param("stage", "beta", "nearby", id="stage.beta-nearby"),
    pytest.param("stage", "full_scale_ua", "nearby", id="stage.full_scale_ua-nearby"),
]


@pytest.mark.parametrize("table, key, template", MISSING_VALUES)
def test_value_missing_from_sizing_raises(table, key, template):
    sizing = read_sizing()
    del sizing[table][key]
    with pytest.raises(SizingError, match="lacks a value"):
        if template in LEVEL_DECKS:
            LEVEL_DECKS[template](sizing)
        elif template == "nearby":
            nearby_deck(sizing)
        else:
            render(template, sizing)


@pytest.mark.parametrize("deck", LEVEL_DECKS)
def test_bench_value_missing_from_sizing_raises(deck):
    sizing = read_sizing()
    del sizing["bias"]["cascode_ua"]
    with pytest.raises(SizingError, match="lacks a value"):
        LEVEL_DECKS[deck](sizing)


# ===========================================================================
# Stage netlist
# ===========================================================================

@pytest.fixture(scope="module")
def sizing() -> dict:
    return read_sizing()


@pytest.fixture(scope="module")
def stage(sizing) -> str:
    return render("cm_stage.spice.j2", sizing)


def test_stage_ports(stage):
    subckt = [line.split() for line in stage.splitlines() if line.lower().startswith(".subckt")]
    assert len(subckt) == 1
    assert subckt[0][1] == "cm_stage"
    assert subckt[0][2:] == PORTS
    assert stage.rstrip().splitlines()[-1].split() == [".ends", "cm_stage"]


def test_stage_unit_counts(stage, sizing):
    names = [fields[0] for fields in device_lines(stage)]
    assert len([name for name in names if re.fullmatch(r"XMD\d+", name)]) == sizing["mirror"]["diode_units"]
    assert len([name for name in names if re.fullmatch(r"XMM\d+", name)]) == sizing["mirror"]["mirror_units"]
    assert len(names) == len(set(names))


def test_stage_mirror_units_carry_unit_size(stage, sizing):
    unit = sizing["mirror"]
    for fields in device_lines(stage):
        if re.fullmatch(r"XM[DM]\d+", fields[0]):
            assert f"w={um(unit['unit_w'])}" in fields and f"l={um(unit['unit_l'])}" in fields


def test_stage_named_devices_carry_sizing(stage, sizing):
    lines = {fields[0]: fields for fields in device_lines(stage)}
    matched = 0
    for name, size in sizing["device"].items():
        if f"X{name}" in lines:
            fields = lines[f"X{name}"]
            assert f"w={um(size['w'])}" in fields and f"l={um(size['l'])}" in fields, name
            matched += 1
    assert "XMS" in lines and matched >= 2


def test_hold_gate_keeps_dly1_off_its_falling_output(stage, sizing):
    # hold = nor(phi, dly1): the phi PMOS at the output, the dly1 PMOS at the
    # supply holding nh, and the dly1 NMOS at the small logic size
    lines = {fields[0]: fields for fields in device_lines(stage)}
    assert lines["XMHP1"][1:5] == ["hold", "phi", "nh", "vdd"]
    assert lines["XMHP2"][1:5] == ["nh", "dly1", "vdd", "vdd"]
    assert lines["XMHN2"][1:4] == ["hold", "dly1", "vss"]
    small, large = sizing["device"]["LN"], sizing["device"]["HN"]
    assert f"w={um(small['w'])}" in lines["XMHN2"] and f"w={um(large['w'])}" in lines["XMHN1"]
    assert small["w"] < large["w"]


def test_every_device_line_has_terminals_and_kit_model(stage):
    lines = device_lines(stage)
    assert lines
    for fields in lines:
        models = [index for index, field in enumerate(fields) if field in KIT_MODELS]
        assert len(models) == 1, fields
        position = models[0]
        assert position == 1 + KIT_MODELS[fields[position]], fields
        assert all("=" not in net for net in fields[1:position]), fields
        parameters = dict(field.split("=", 1) for field in fields[position + 1:])
        assert re.fullmatch(r"[0-9.]+u", parameters["w"]) and re.fullmatch(r"[0-9.]+u", parameters["l"])
        if KIT_MODELS[fields[position]] == 4:
            assert int(parameters["ng"]) >= 1 and parameters["m"] == "1", fields


@pytest.mark.parametrize("bench", ["transfer", "memory", "settle", "nearby"])
def test_bench_port_map_matches_the_bench(stage, sizing, bench):
    deck = bench_deck(bench, sizing, stage)
    instance = next(line.split() for line in deck.splitlines() if line.startswith("xdut "))
    assert instance[-1] == "cm_stage"
    assert dict(zip(PORTS, instance[1:-1])) == DUT_PORTS


@pytest.mark.parametrize("bench", ["transfer", "memory", "settle", "nearby"])
def test_bench_writes_the_data_file_of_its_post_script(stage, sizing, bench):
    deck = bench_deck(bench, sizing, stage)
    written = set(re.findall(r'^echo ".*" >>? (\S+)$', deck, flags=re.MULTILINE))
    assert written == {f"{bench}.dat"}
    assert f'echo "end" >> {bench}.dat' in deck


# ===========================================================================
# Terminal pairs
# ===========================================================================

TWO_DEVICES = """.subckt pair iin iout vdd vss
XMA iout g2 nm vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMB nf vbf vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
.ends pair
"""


def test_stress_pairs_of_two_devices():
    expected = [
        ("XMA", "xdut.g2", "xdut.nm", "terminal"),
        ("XMA", "xdut.g2", "iout", "terminal"),
        ("XMA", "iout", "xdut.nm", "terminal"),
        ("XMA", "0", "iout", "junction"),
        ("XMA", "0", "xdut.nm", "junction"),
        ("XMB", "vbf", "vddd", "terminal"),
        ("XMB", "vbf", "xdut.nf", "terminal"),
        ("XMB", "xdut.nf", "vddd", "terminal"),
        ("XMB", "xdut.nf", "vddd", "junction"),
    ]
    assert sorted(stress_pairs(TWO_DEVICES)) == sorted(expected)


def test_stress_pairs_skip_tied_terminals():
    text = "XMD nd nd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
    assert sorted(stress_pairs(text)) == sorted([("XMD", "xdut.nd", "0", "terminal"),
                                                 ("XMD", "xdut.nd", "0", "terminal"),
                                                 ("XMD", "0", "xdut.nd", "junction")])


@pytest.mark.parametrize("line", ["XMA iout g2 nm sg13_lv_nmos w=1u l=0.13u",
                                  "XMA iout g2 nm vss nokit_nmos w=1u l=0.13u",
                                  "XMA iout g2"])
def test_garbled_device_line_raises(line):
    with pytest.raises(SizingError, match="unreadable device line"):
        stress_pairs(TWO_DEVICES.replace(TWO_DEVICES.splitlines()[1], line))


def test_netlist_without_transistor_raises():
    with pytest.raises(SizingError, match="no transistor"):
        stress_pairs(".subckt empty a b\n.ends empty\n")


def test_transistor_with_other_name_gets_pairs():
    text = TWO_DEVICES.replace("XMB ", "XSW ")
    assert {pair[0] for pair in stress_pairs(text)} == {"XMA", "XSW"}


def test_every_stage_transistor_gets_pairs(stage):
    # end dummies with every terminal on one net have no pair
    transistors = {fields[0] for fields in device_lines(stage)
                   if fields[5].startswith("sg13_lv_") and len(set(fields[1:5])) > 1}
    assert {pair[0] for pair in stress_pairs(stage)} == transistors


# ===========================================================================
# Headers and benches
# ===========================================================================

def test_own_header_with_unknown_process_raises(tmp_path):
    with pytest.raises(SizingError, match="nokit"):
        own_header(tmp_path / "cm_stage.spice", "nokit")


@pytest.mark.parametrize("mismatch", [False, True])
def test_own_header_lines(tmp_path, mismatch):
    header = own_header(tmp_path / "cm_stage.spice", "ss", 85.0, mismatch).splitlines()
    suffix = "_mismatch" if mismatch else ""
    assert header == [f".lib cornerMOSlv.lib mos_ss{suffix}", f".lib cornerCAP.lib cap_typ{suffix}",
                      ".temp 85", f".include {(tmp_path / 'cm_stage.spice').resolve()}"]


def test_level_decks_echo_their_own_kinds(sizing):
    from hubradix.measure import MEMORY_KINDS, TRANSFER_KINDS

    for bench, kinds in (("transfer", TRANSFER_KINDS), ("memory", MEMORY_KINDS)):
        echoed = re.findall(r'^echo "level (\S+) ', LEVEL_DECKS[bench](sizing), flags=re.MULTILINE)
        assert {kind: echoed.count(kind) for kind in echoed} == kinds, bench


def test_settle_deck_samples_and_pairs(stage, sizing):
    from hubradix.measure import DECISION_KINDS, NEARBY_KINDS, SETTLE_KINDS, STEER_KINDS

    deck = settle_deck(sizing, stage)
    kinds = re.findall(r'^echo "sample (\S+) ', deck, flags=re.MULTILINE)
    assert sorted(kinds) == sorted(SETTLE_KINDS + tuple(NEARBY_KINDS))
    echoed = re.findall(r'^echo "decision (\S+) (\S+) ', deck, flags=re.MULTILINE)
    assert dict(echoed) == {kind: str(change) for kind, change in DECISION_KINDS.items()}
    echoed = re.findall(r'^echo "steer (\S+) ', deck, flags=re.MULTILINE)
    assert echoed == list(STEER_KINDS)
    echoed = re.findall(r'^echo "nearby (\S+) (\S+) ', deck, flags=re.MULTILINE)
    assert dict(echoed) == {kind: str(move) for kind, (_, move) in NEARBY_KINDS.items()}
    echoed = re.findall(r'^echo "pair (\S+) (\S+) (\S+) ', deck, flags=re.MULTILINE)
    assert set(echoed) == {(kind, a, b) for _, a, b, kind in stress_pairs(stage)}


def test_settle_deck_times_the_decision_at_each_sampling_edge(stage, sizing):
    from hubradix.measure import DECISION_WINDOW_NS
    from hubradix.netlist.schedule import EDGE_NS, ERROR_LEVELS, settle_schedule

    deck = settle_deck(sizing, stage)
    vdd = sizing["stage"]["vdd"]
    changing = [sample for sample in settle_schedule(bias_radix(sizing)).samples
                if sample.change and sample.kind not in ERROR_LEVELS]
    assert [sample.kind for sample in changing] == ["step_up", "step_down", "final_up", "final_down"]
    phase = re.search(r"^vphi1 .*pwl\((.*)\)", deck, flags=re.MULTILINE).group(1).split()
    points = [(float(phase[k][:-1]), phase[k + 1]) for k in range(0, len(phase), 2)]
    for index, sample in enumerate(changing):
        # phi1 of the stage under test starts to fall at the sample's edge
        assert (round(sample.edge_ns, 4), "{vdd}") in points
        assert (round(sample.edge_ns + EDGE_NS, 4), "0") in points

        window = f"from={sample.edge_ns - 0.1:.4f}n to={sample.edge_ns + DECISION_WINDOW_NS:.4f}n"
        assert f"meas tran tp{index} when v(phi1)={0.5 * vdd} fall=1 {window}" in deck
        level, sense = (0.9 * vdd, "rise") if sample.change > 0 else (0.1 * vdd, "fall")
        assert f"meas tran td{index} when v(ddut)={level:.4g} {sense}=1 {window}" in deck


def test_near_threshold_samples_follow_a_decision_0_of_the_preceding_stage(sizing):
    from hubradix.measure import NEARBY_KINDS
    from hubradix.netlist.schedule import ERROR_LEVELS, TRACK_NS, decided, settle_schedule

    radix = bias_radix(sizing)
    schedule = settle_schedule(radix)
    samples = [sample.kind for sample in schedule.samples]
    for kind, (expected, move) in NEARBY_KINDS.items():
        sample = schedule.samples[samples.index(kind)]
        assert sample.x == ERROR_LEVELS[kind] and decided(sample.x) == expected
        # dout moves at the sample's own edge, so its decision time exists
        assert sample.change == move
        # the preceding stage samples at the end of its track window, at the
        # start of the sample's slot, an input below mid-scale: decision 0
        level = [value for time, value in schedule.steps if time <= sample.period_start_ns + TRACK_NS][-1]
        assert level < 0.5
        # its residue, 0.9 - r x, lands on the sample's level
        assert 0.9 - radix * level == pytest.approx(sample.x)
    # 0.38 and 0.62 lie 0.12 I_FS from mid-scale, past the threshold tolerance
    assert sorted(ERROR_LEVELS.values()) == [0.38, 0.62]


def test_sample_named_before_each_near_threshold_sample_is_the_schedules(sizing):
    # the settle post times no dout move where the sample before held the
    # same decision; which sample that is comes from the schedule
    from hubradix.measure import NEARBY_AFTER, NEARBY_KINDS
    from hubradix.netlist.schedule import settle_schedule

    kinds = [sample.kind for sample in settle_schedule(bias_radix(sizing)).samples]
    for kind in NEARBY_KINDS:
        index = kinds.index(kind)
        before = kinds[index - 1] if index > 0 else None
        assert NEARBY_AFTER.get(kind) == (before if before in NEARBY_KINDS else None)


def test_first_sample_counts_as_no_change(sizing):
    # a sample in the first slot has no slot before it and the decision held
    # at the operating point is not known: it counts as no change, and not
    # as a change from the decision of the run's last slot
    from hubradix.netlist.schedule import build

    radix = bias_radix(sizing)
    low_first = build([(0.38, "first", 3.5), (0.95, "second", 3.5)], radix, start_slots=0)
    assert [sample.change for sample in low_first.samples] == [0, 1]
    high_first = build([(0.62, "first", 3.5), (0.05, "second", 3.5)], radix, start_slots=0)
    assert [sample.change for sample in high_first.samples] == [0, -1]


def test_settle_run_is_one_period_longer_with_the_near_threshold_samples(sizing):
    # one start slot and two near-threshold slots where two start slots were:
    # 124.5 ns before, read from the committed deck's .tran line
    from hubradix.netlist.schedule import PERIOD_NS, settle_schedule

    schedule = settle_schedule(bias_radix(sizing))
    assert schedule.stop_ns == pytest.approx(124.5 + PERIOD_NS)


def test_near_threshold_measures_are_preset_and_may_fail(stage, sizing):
    # a wrong decision leaves dout and st still, so each of their measures
    # is preset to 0 and listed in the bench's may_fail, and nothing else is
    deck = settle_deck(sizing, stage)
    measured = re.findall(r"^meas tran (e[ds]\d+) ", deck, flags=re.MULTILINE)
    preset = re.findall(r"^let (e[ds]\d+) = 0$", deck, flags=re.MULTILINE)
    assert measured and set(measured) <= set(preset)
    for name in measured:
        assert deck.index(f"let {name} = 0") < deck.index(f"meas tran {name} ")
    with (ROOT / "signoff" / "stage.toml").open("rb") as handle:
        config = tomllib.load(handle)
    settle = [entry for entry in config["bench"] if entry["name"] == "settle"][0]
    assert sorted(settle["may_fail"]) == sorted(measured)


@pytest.mark.parametrize("bench", ["transfer", "memory", "settle", "nearby"])
def test_deck_saves_every_vector_that_its_control_block_reads(stage, sizing, bench):
    deck = bench_deck(bench, sizing, stage)
    head, control = deck.split("\n.control\n")
    assert ".save all" not in deck
    block = head.split("\n.save ")[1].split("\n\n")[0].splitlines()
    saved = {vector for line in block for vector in line.removeprefix("+").split()}
    read = set(re.findall(r"(?<![\w@])(?:[vi]\([^()]*\)|@[\w.]+\[\w+\])", control))
    assert read and saved == read
    # probes of the bench, read by hand from the templates
    assert {"i(vmout)", "v(ddut)", "v(vbf)"} <= saved
    if bench != "nearby":
        assert "v(xdut.g2)" in saved
    if bench in LEVEL_DECKS:
        assert "@n.xsatMD.nsg13_lv_nmos[vdss]" in saved and "i(vdut)" in saved


def test_saves_found_inside_expressions():
    from hubradix.netlist.benches import with_saves

    deck = ("* title\nv1 a 0 1\n.control\nrun\nlet pair = vecmax(abs(v(xdut.a) - v(b)))\n"
            "meas tran x avg i(vdd) from=1n to=2n\nprint @m.x1.m1[vdss]\n.endc\n.end\n")
    saved = with_saves(deck)
    assert ".save @m.x1.m1[vdss] i(vdd) v(b) v(xdut.a)\n" in saved
    assert saved.index(".save") < saved.index(".control")


@pytest.mark.parametrize("deck, message", [
    ("* title\nv1 a 0 1\n.end\n", "not exactly one .control"),
    ("* title\n.save all\n.control\nprint v(a)\n.endc\n", "already has a .save"),
    ("* title\n.control\nrun\n.endc\n", "reads no vector"),
])
def test_saves_of_a_garbled_deck_fail(deck, message):
    from hubradix.netlist.benches import with_saves

    with pytest.raises(SizingError, match=message):
        with_saves(deck)


@pytest.mark.parametrize("bench", ["transfer", "memory", "settle", "nearby"])
def test_deck_carries_the_tolerances_of_its_study(stage, sizing, bench):
    from hubradix.netlist.benches import TOLERANCES

    deck = bench_deck(bench, sizing, stage)
    options = [line for line in deck.splitlines() if line.startswith(".option")]
    assert options == [f".option klu reltol=1e-4 method=gear rshunt=1e12 {TOLERANCES[bench]}"]


@pytest.mark.parametrize("which", ["transfer", "memory", "settle"])
def test_run_stops_when_the_last_held_output_is_read(sizing, which):
    from hubradix.netlist.schedule import (EDGE_NS, PROBE_NS, TRACK_NS, memory_schedule, settle_schedule,
                                           transfer_schedule)

    schedule = {"transfer": transfer_schedule, "memory": memory_schedule,
                "settle": settle_schedule}[which](bias_radix(sizing))
    last = max(sample.held_ns for sample in schedule.samples)
    # the load stage tracks the last held output to the end of the run
    assert schedule.stop_ns == pytest.approx(last + PROBE_NS)
    assert schedule.phase2[-1] == (pytest.approx(schedule.stop_ns - TRACK_NS + EDGE_NS), 1.0)
    # the stage under test has no edge after the last sampling edge
    assert max(time for time, _ in schedule.phase1) == pytest.approx(
        max(sample.edge_ns for sample in schedule.samples) + EDGE_NS)
    assert all(time <= schedule.stop_ns for time, _ in schedule.steps)


# ===========================================================================
# Nearby bench
# ===========================================================================

def level_at(points: list, time: float) -> float:
    # value of a clock's pwl points at a time
    for (start, first), (end, second) in zip(points, points[1:]):
        if start <= time <= end:
            return first + (second - first) * (time - start) / (end - start) if end > start else second
    return points[-1][1]


def searched(sizing):
    from hubradix.netlist.schedule import nearby_schedule

    return nearby_schedule(bias_radix(sizing))


def test_nearby_schedule_by_hand(sizing):
    from hubradix.measure import LONG_NS, NEARBY_TRIALS

    schedule = searched(sizing)
    assert schedule.first_ns == pytest.approx(5.0)
    assert len(schedule.trials) == NEARBY_TRIALS
    start = 8.0
    for trial in schedule.trials:
        assert trial.start_ns == pytest.approx(start)
        assert (trial.low_ns, trial.edge_ns) == (pytest.approx(start + 5.0), pytest.approx(start + 7.5))
        assert trial.early_ns == pytest.approx(start + 8.0 + 3.5 - 0.05)
        assert trial.final_ns == pytest.approx(start + 8.0 + LONG_NS - 0.05)
        if trial.index < NEARBY_TRIALS:
            assert trial.decide_ns == pytest.approx(start + 8.0 + LONG_NS + 0.5 + 1.0)
        start += 8.0 + LONG_NS + 0.5 + 3.5 + 0.5
    # 8 ns, then 42.5 ns a trial, and the last one stops at its final value
    last = schedule.trials[-1]
    assert last.decide_ns is None
    assert schedule.stop_ns == pytest.approx(8.0 + 5 * 42.5 + 8.0 + LONG_NS)
    assert schedule.stop_ns == pytest.approx(last.final_ns + 0.05)


def test_nearby_pauses_fall_while_the_preceding_stage_holds(sizing):
    # a pause lands within a time step (at most 100 ps) past its instant,
    # while the stage under test tracks the preceding stage's held residue
    schedule = searched(sizing)
    pauses = [schedule.first_ns] + [trial.low_ns for trial in schedule.trials] + \
        [trial.decide_ns for trial in schedule.trials if trial.decide_ns is not None]
    assert len(pauses) == 2 * len(schedule.trials)
    for pause in pauses:
        for time in (pause - 0.5, pause, pause + 0.5):
            assert level_at(schedule.phase2, time) == 0, pause
            assert level_at(schedule.phase1, time) == 1, pause


def test_nearby_trial_order_of_inputs(sizing):
    # the preceding stage tracks each input only after the pause that sets
    # it, and has sampled it before the pause back to the low input
    from hubradix.netlist.schedule import EDGE_NS, TRACK_NS

    schedule = searched(sizing)
    setting = [schedule.first_ns] + [trial.decide_ns for trial in schedule.trials[:-1]]
    for trial, pause in zip(schedule.trials, setting):
        assert pause < trial.start_ns
        assert level_at(schedule.phase2, trial.start_ns + TRACK_NS) == 1
        assert level_at(schedule.phase2, trial.start_ns + TRACK_NS + EDGE_NS) == 0
        assert trial.start_ns + TRACK_NS + EDGE_NS < trial.low_ns < trial.edge_ns
        # the stage under test samples the input at its falling edge
        assert level_at(schedule.phase1, trial.edge_ns) == 1
        assert level_at(schedule.phase1, trial.edge_ns + EDGE_NS) == 0


def test_nearby_readings_fall_in_the_long_track_window(sizing):
    # the load tracks the held output from 0.5 ns after the sampling edge
    # until the final reading, and the stage under test holds
    from hubradix.netlist.schedule import EDGE_NS, GAP_NS

    schedule = searched(sizing)
    for trial in schedule.trials:
        window = trial.edge_ns + GAP_NS
        assert level_at(schedule.phase2, window) == 0
        for time in (window + EDGE_NS, trial.early_ns, trial.final_ns, trial.final_ns + 0.05):
            assert level_at(schedule.phase2, time) == 1
            assert level_at(schedule.phase1, time) == 0


def test_nearby_schedule_ends_at_the_last_final_value(sizing):
    from hubradix.measure import LONG_NS
    from hubradix.netlist.schedule import EDGE_NS

    schedule = searched(sizing)
    assert schedule.phase2[-1] == (pytest.approx(schedule.stop_ns - LONG_NS + EDGE_NS), 1.0)
    assert max(time for time, _ in schedule.phase1) == pytest.approx(schedule.trials[-1].edge_ns + EDGE_NS)


def test_rendered_nearby_deck_follows_its_schedule(sizing):
    deck = nearby_deck(sizing)
    schedule = searched(sizing)
    control = deck.split("\n.control\n")[1]
    pauses = [float(time) for time in re.findall(r"^stop when time > (\S+)n$", control, flags=re.MULTILINE)]
    expected = [schedule.first_ns]
    for trial in schedule.trials:
        expected += [trial.low_ns] + ([trial.decide_ns] if trial.decide_ns is not None else [])
    assert pauses == pytest.approx(expected, abs=1e-9)

    # one run, then a resume after each pause; the last runs to the end
    commands = re.findall(r"^(run|resume|stop when .*|delete all|alter vlevel dc = \w+)$", control,
                          flags=re.MULTILINE)
    assert commands.count("run") == 1 and commands.count("resume") == len(expected)
    alters = [command.split()[-1] for command in commands if command.startswith("alter")]
    assert alters == ["level"] + ["low", "level"] * (len(schedule.trials) - 1) + ["low"]
    assert commands[-2:] == ["delete all", "resume"]
    for before, after in zip(commands, commands[1:]):
        if before.startswith("alter"):
            assert after == "delete all"

    for trial in schedule.trials:
        k = trial.index
        assert f"meas tran early{k} find i(vmout) at={trial.early_ns:.4f}n" in control
        assert f"meas tran final{k} find i(vmout) at={trial.final_ns:.4f}n" in control
        assert f"meas tran dq{k}    find v(ddut)  at={trial.final_ns:.4f}n" in control
        # each trial is read before the pause that picks the next input
        if trial.decide_ns is not None:
            assert control.index(f"meas tran dq{k} ") > control.index(f"stop when time > {trial.decide_ns:.4f}n")
            assert control.index(f"meas tran dq{k} ") < control.index(f"let x{k + 1} = (lo + hi) / 2")
    assert f".tran 100p {schedule.stop_ns:.3f}n" in deck

    for name, points in (("vphi1", schedule.phase1), ("vphi2", schedule.phase2)):
        line = next(line for line in deck.splitlines() if line.startswith(name + " "))
        times = [float(field[:-1]) for field in line.split("pwl(")[1].rstrip(")").split()[::2]]
        assert times == pytest.approx([time for time, _ in points], abs=1e-4)


def test_rendered_nearby_deck_halves_on_its_decisions(sizing):
    from hubradix.measure import NEARBY_HIGH, NEARBY_LOW, NEARBY_TRIALS

    control = nearby_deck(sizing).split("\n.control\n")[1]
    assert f"let lo  = {NEARBY_LOW}\nlet hi  = {NEARBY_HIGH}\n" in control
    half = 0.5 * sizing["stage"]["vdd"]
    for k in range(1, NEARBY_TRIALS):
        branch = (f"if dq{k} gt {half}\n  let hi = x{k}\nelse\n  let lo = x{k}\nend\n"
                  f"let x{k + 1} = (lo + hi) / 2\n")
        assert branch in control
    assert f"if dq{NEARBY_TRIALS} " not in control
    for k in range(1, NEARBY_TRIALS + 1):
        assert f'echo "trial {k} $&x{k} $&early{k} $&final{k} $&dq{k}" >> nearby.dat' in control


def level_formula(deck: str) -> str:
    formulas = set(re.sub(r"\bx\d+\b", "x", formula)
                   for formula in re.findall(r"^let level = (.*)$", deck, flags=re.MULTILINE))
    assert len(formulas) == 1
    return formulas.pop()


@pytest.mark.parametrize("x", [0.40, 0.53, 0.62, 0.66])
def test_nearby_level_is_the_settle_benchs_input_after_a_decision_0(sizing, x):
    from hubradix.netlist.schedule import preceding_input

    radix = bias_radix(sizing)
    ifs = sizing["stage"]["full_scale_ua"]
    ib = sizing["stage"]["beta"] * ifs
    level = eval(level_formula(nearby_deck(sizing)), {"x": x})
    # the ipre formula of stages.spice.j2, in uA
    assert level == pytest.approx(radix * ib + 0.9 * ifs - preceding_input(x, radix, decision=0) * ifs,
                                  rel=1e-12)


def test_nearby_level_at_0_62_is_the_settle_benchs_err_high_level(stage, sizing):
    # the settle deck's ipre moves to the err_high level at 5.1 ns
    ipre = next(line for line in settle_deck(sizing, stage).splitlines() if line.startswith("ipre "))
    points = ipre.split("pwl(")[1].rstrip(")").split()
    settle_level = float(points[points.index("5.1000n") + 1])
    assert 1e-6 * eval(level_formula(nearby_deck(sizing)), {"x": 0.62}) == pytest.approx(settle_level, rel=1e-4)


def test_nearby_starts_and_returns_at_the_low_input(stage, sizing):
    from hubradix.netlist.schedule import STEP_LOW, preceding_level

    deck = nearby_deck(sizing)
    radix = bias_radix(sizing)
    ifs = sizing["stage"]["full_scale_ua"]
    low = radix * sizing["stage"]["beta"] * ifs + 0.9 * ifs - preceding_level(STEP_LOW, "init_up", radix) * ifs
    assert re.search(r"^vlevel nlevel 0 +dc (\S+)$", deck, flags=re.MULTILINE).group(1) == repr(low)
    assert f"\nlet low = {low!r}\n" in deck
    assert "\ngpre   npre   0     nlevel 0  1e-6\n" in deck
    # the settle deck starts at the same level
    ipre = next(line for line in settle_deck(sizing, stage).splitlines() if line.startswith("ipre "))
    assert float(ipre.split("pwl(")[1].split()[1]) == pytest.approx(1e-6 * low, rel=1e-4)


@pytest.mark.parametrize("bench", ["transfer", "memory", "settle"])
def test_other_benches_keep_their_ipre_pwl(stage, sizing, bench):
    deck = bench_deck(bench, sizing, stage)
    assert re.search(r"^ipre   npre  0     pwl\(", deck, flags=re.MULTILINE)
    assert "vlevel" not in deck and "gpre" not in deck
    assert "ipre" not in nearby_deck(sizing)


def test_stage_config_has_the_nearby_bench_and_row():
    with (ROOT / "signoff" / "stage.toml").open("rb") as handle:
        config = tomllib.load(handle)
    bench = [entry for entry in config["bench"] if entry["name"] == "nearby"]
    assert bench == [{"name": "nearby", "deck": "build/benches/nearby.sp",
                      "post": "python3 benches/post.py nearby"}]
    row = [entry for entry in config["spec"] if entry["name"] == "settling_nearby"]
    assert len(row) == 1
    assert (row[0]["figure"], row[0]["max"], row[0]["unit"]) == ("nearby.error_pct", 0.2, "%")
    assert "min" not in row[0] and not row[0].get("stretch", False)


IDEAL_STAGE = """* nearby control block on ideal stages
{clocks}
* the preceding stage samples the level, the stage under test compares it
spre   nlevel held phi2 0 switch
chold  held   0    1p
bcmp   cmp    0    v = 0.6 + 0.6 * tanh(100 * (v(held) - {threshold}))
sdut   cmp    ddut phi1 0 switch
cdut   ddut   0    1p
.model switch sw vt=0.6 vh=0.1 ron=1 roff=1e12
vmout  iout   0    0
imout  0      iout dc 100u
vbf    vbf    0    0.65
vbr    vbr    0    0.72
vbc    vbc    0    0.64
vbp    vbp    0    0.40
vth    vth    0    0.58
"""


def test_nearby_control_block_finds_the_switching_point_of_an_ideal_stage(tmp_path):
    # The rendered control block on a comparator that decides 1 above
    # 0.55 I_FS: the bisection reads 0, 1, 1, 0, 1, 1 and ends between
    # 0.54625 and 0.5503125.
    from hubradix.measure import nearby_figures
    from hubradix.netlist.benches import level_offset

    sizing = read_sizing()
    deck = nearby_deck(sizing)
    clocks = [line for line in deck.splitlines() if line.startswith((".param vdd", "vphi", "vlevel", ".tran"))]
    threshold = level_offset(sizing) - sizing["stage"]["full_scale_ua"] * (0.9 - 0.55) / bias_radix(sizing)
    ideal = IDEAL_STAGE.format(clocks="\n".join(clocks), threshold=threshold)
    run_ngspice(ideal + deck[deck.index("\n.save "):], tmp_path / "nearby")

    text = (tmp_path / "nearby" / "nearby.dat").read_text()
    inputs = [float(line.split()[2]) for line in text.splitlines() if line.startswith("trial ")]
    assert inputs == pytest.approx([0.53, 0.595, 0.5625, 0.54625, 0.554375, 0.5503125], abs=1e-6)
    figures = nearby_figures(text)
    assert figures["under_ifs"] == pytest.approx(0.54625, abs=1e-12)
    assert figures["over_ifs"] == pytest.approx(0.5503125, abs=1e-12)
    assert figures["error_pct"] == 0


# ===========================================================================
# Renamed probe node (ngspice)
# ===========================================================================

def post_command(bench: str) -> list:
    with (ROOT / "signoff" / "stage.toml").open("rb") as handle:
        config = tomllib.load(handle)
    for entry in config.get("bench", []):
        if entry["name"] == bench:
            return shlex.split(entry["post"])
    raise AssertionError(f"signoff/stage.toml has no bench '{bench}'")


@pytest.mark.slow
def test_renamed_probe_node_gives_no_figure(tmp_path):
    built = subprocess.run([sys.executable, "-m", "hubradix.netlist"], cwd=ROOT, capture_output=True,
                           text=True)
    assert built.returncode == 0, built.stderr

    deck = transfer_deck(read_sizing(), own_header(ROOT / "build" / "views" / "cm_stage.spice"))
    assert "v(xdut.g2)" in deck
    renamed = deck.replace("v(xdut.g2)", "v(xdut.g2_renamed)")

    # The run may fail or not; either way the post script must print
    # nothing from whatever the deck left behind.
    folder = tmp_path / "transfer"
    with contextlib.suppress(NgspiceError):
        run_ngspice(renamed, folder)
    assert "xdut.g2_renamed" in (folder / "run.log").read_text(errors="replace")

    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    post = subprocess.run(post_command("transfer"), cwd=ROOT, env=environment, capture_output=True,
                          text=True)
    assert post.returncode != 0
    assert "=" not in post.stdout


# ===========================================================================
# Bench bias radix
# ===========================================================================

def test_bias_radix_sits_at_the_nominal_radix_for_the_sized_units():
    sizing = read_sizing()
    diode, mirror = sizing["bias"]["units_at_radix"]
    sizing["mirror"]["diode_units"], sizing["mirror"]["mirror_units"] = diode, mirror
    assert bias_radix(sizing) == pytest.approx(sizing["stage"]["radix"], rel=1e-12)


@pytest.mark.parametrize("mirror, expected", [(14, 1.6 * 1.4), (8, 1.6 * 0.8)])
def test_bias_radix_follows_the_mirror_units(mirror, expected):
    # hand values for the two gain faults: 14 and 8 units against 10
    sizing = read_sizing()
    sizing["stage"]["radix"] = 1.6
    sizing["mirror"]["diode_units"] = 6
    sizing["mirror"]["mirror_units"] = mirror
    sizing["bias"]["units_at_radix"] = [6, 10]
    assert bias_radix(sizing) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("value", [None, [6], [6, 0], [6, 10.5], "6, 10", [True, 10]])
def test_bias_radix_refuses_missing_or_garbled_units(value):
    sizing = read_sizing()
    if value is None:
        del sizing["bias"]["units_at_radix"]
    else:
        sizing["bias"]["units_at_radix"] = value
    with pytest.raises(SizingError):
        bias_radix(sizing)


# ===========================================================================
# Saturation replicas against the devices' own VDSAT
# ===========================================================================

REPLICA_DECK = """replica vdss against the device's own
{library}
vn_g  g   0  0.65
vn_d  d   0  0.25
vn_s  s   0  0.10
xn    d   g  s  0  sg13_lv_nmos w=2u l=0.13u ng=1
vdd   vdd 0  1.2
vp_g  pg  0  0.55
vp_d  pd  0  0.80
vp_s  ps  0  1.10
xp    pd  pg ps vdd sg13_lv_pmos w=8u l=0.5u ng=1
{replicas}
.tran 10p 1n
.control
run
meas tran rn find @n.xsatN.nsg13_lv_nmos[vdss] at=0.5n
meas tran rp find @n.xsatP.nsg13_lv_pmos[vdss] at=0.5n
meas tran vn find v(satNd) at=0.5n
meas tran vp find v(satPd) at=0.5n
op
let dn = @n.xn.nsg13_lv_nmos[vdss]
let dp = @n.xp.nsg13_lv_pmos[vdss]
print dn dp
.endc
.end
"""


def test_replica_reads_the_vdsat_of_its_device(tmp_path):
    # Second simulation: the replica copies VGS, VDS and VSB of a device at
    # a raised source, and its vdss must equal the device's own.
    from hubradix.kit import mos_library
    from hubradix.netlist.benches import Replica, with_saves

    replicas = render("saturation.spice.j2", read_sizing(), saturation=[
        Replica("N", "nmos", "d", "g", "s", "0", 2.0, 0.13, "sample"),
        Replica("P", "pmos", "pd", "pg", "ps", "vdd", 8.0, 0.5, "sample")])
    # saved as the benches save them
    figures = run_ngspice(with_saves(REPLICA_DECK.format(library=mos_library("tt"), replicas=replicas)),
                          tmp_path / "replica")

    assert figures["vn"] == pytest.approx(0.15, abs=1e-6)
    assert figures["vp"] == pytest.approx(-0.30, abs=1e-6)
    assert 0.05 < figures["dn"] < 0.4 and 0.05 < figures["dp"] < 0.4
    assert figures["rn"] == pytest.approx(figures["dn"], rel=0.002)
    assert figures["rp"] == pytest.approx(figures["dp"], rel=0.002)


def test_every_signal_path_device_has_a_replica():
    from hubradix.measure import SAT_DEVICES
    from hubradix.netlist.benches import SIGNAL_PATH, replicas

    assert list(SIGNAL_PATH) == list(SAT_DEVICES)
    assert {name: kind for name, (kind, *_) in SIGNAL_PATH.items()} == SAT_DEVICES
    sizing = read_sizing()
    found = {replica.name: replica for replica in replicas(sizing)}
    assert (found["MCD"].w, found["MCD"].l) == (sizing["cascode"]["unit_w"], sizing["cascode"]["unit_l"])
    mf = sizing["device"]["MF"]
    assert (found["MF"].w, found["MF"].l) == (mf["w"] / mf["ng"], mf["l"])


def test_transfer_deck_reads_every_replica_at_every_level():
    deck = transfer_deck(read_sizing())
    from hubradix.measure import SAT_DEVICES
    for device in SAT_DEVICES:
        assert f"xsat{device} " in deck
        for index in (0, 15):
            assert f'echo "sat {index} {device} ' in deck
    assert "@n.xsatMRC.nsg13_lv_pmos[vdss]" in deck
