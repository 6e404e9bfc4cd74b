# ---------------------------------------------------------------------------
# tiles.py   one MOS device with its bars, gate contacts and stubs
# ---------------------------------------------------------------------------
# Tiles are drawn in a frame with the rail below and the routing channel
# above; the PMOS row is mirrored into place.

from dataclasses import dataclass, field

from . import rules
from .geometry import Drawing, Rect, snap
from .netlist import Device
from .pcells import DeviceCell


@dataclass
class Stub:
    net: str
    up: bool               # to the channel track, otherwise down to the rail
    bars: list             # frame y of each bar centre that the stub taps
    slot: int = 0          # absolute x, set by the row placer
    reach: int = 0         # run on past the track, without a via


@dataclass
class Tile:
    name: str
    rail: str
    stubs: list
    body: tuple            # frame x extent without the stub slots
    top: int               # frame y of the highest shape
    device: Device = None
    cell: DeviceCell = None
    bars: dict = field(default_factory=dict)    # terminal -> (y0, y1)
    strips_down: tuple = ()                    # terminals whose strips run to the rail
    x: int = 0             # absolute x of the frame origin
    pitch: int = rules.SLOT_PITCH   # between the tile's own stubs

    @property
    def left(self) -> int:
        xs = [self.body[0]] + [stub.slot - self.x - rules.VIA_REACH for stub in self.stubs]
        return self.x + min(xs)

    @property
    def right(self) -> int:
        xs = [self.body[1]] + [stub.slot - self.x + rules.VIA_REACH for stub in self.stubs]
        return self.x + max(xs)


# ===========================================================================
# Planning
# ===========================================================================

def gate_rows(cell: DeviceCell) -> tuple:
    top = max(strip.y1 for strip in cell.strips)
    d_bar = (top + rules.BAR_GAP, top + rules.BAR_GAP + rules.BAR_HEIGHT)
    g_bar = (d_bar[1] + rules.BAR_GAP, d_bar[1] + rules.BAR_GAP + rules.BAR_HEIGHT)
    return d_bar, g_bar


def stub_count(device: Device, net: str, wide: tuple) -> int:
    # A net that carries the stage current gets one stub for every two fingers,
    # so the stubs of MCM and MCD carry equal currents. With one stub per
    # device, the via pair of MCM carried ten units and that of MCD six, and
    # the unequal drops moved the MM drain against the MD drain.
    if net not in wide:
        return 1
    return max(1, (int(device.params["ng"]) + 1) // 2)


def plan_mos(device: Device, cell: DeviceCell, rail: str, wide: tuple = ()) -> Tile:
    source, drain = device.nets["s"], device.nets["d"]
    bottom = min(strip.y0 for strip in cell.strips)
    d_bar, g_bar = gate_rows(cell)

    bars = {"g": g_bar}
    strips_down = []
    if source == rail:
        strips_down.append("s")
        if drain == rail:
            strips_down.append("d")
    else:
        bars["s"] = (bottom - rules.BAR_GAP - rules.BAR_HEIGHT, bottom - rules.BAR_GAP)
    if "d" not in strips_down:
        bars["d"] = d_bar

    # stubs of one net tap every bar of that net; the stubs of the source and
    # drain nets alternate along the device
    centres = {}
    for terminal in ("s", "g", "d"):
        if terminal in bars:
            centres.setdefault(device.nets[terminal], []).append((bars[terminal][0] + bars[terminal][1]) // 2)
    columns = [[Stub(net, net != rail, list(ys)) for _ in range(stub_count(device, net, wide))]
               for net, ys in centres.items()]
    ordered = []
    for index in range(max(len(column) for column in columns)):
        ordered += [column[index] for column in columns if index < len(column)]

    pad = poly_pad(cell, g_bar)
    body = (min(cell.activ.x0, pad.x0), max(cell.activ.x1, pad.x1))
    top = pad.y1
    return Tile(device.name, rail, ordered, body, top, device, cell, bars, tuple(strips_down))


def plan_feed(net: str, rail_centre: int) -> Tile:
    return Tile(f"feed_{net}", net, [Stub(net, True, [rail_centre])], (0, 0), 0)


def poly_pad(cell: DeviceCell, g_bar: tuple) -> Rect:
    centres = [(finger.x0 + finger.x1) // 2 for finger in cell.fingers]
    half = rules.CONT_SIZE // 2 + rules.POLY_ENC_CONT
    x0 = min(min(finger.x0 for finger in cell.fingers), min(centres) - half)
    x1 = max(max(finger.x1 for finger in cell.fingers), max(centres) + half)
    middle = (g_bar[0] + g_bar[1]) // 2
    return Rect(x0, middle - half, x1, middle + half)


# ===========================================================================
# Drawing
# ===========================================================================

def draw_tile(drawing: Drawing, tile: Tile, frame, rail_top: int):
    if tile.cell is None:
        return
    cell = tile.cell
    g_bar = tile.bars["g"]
    pad = poly_pad(cell, g_bar)

    # gate fingers, pad and contacts
    half = rules.CONT_SIZE // 2
    middle = (g_bar[0] + g_bar[1]) // 2
    for finger in cell.fingers:
        drawing.add(rules.GATPOLY, frame.rect(Rect(finger.x0, cell.activ.y1, finger.x1, pad.y1)))
    drawing.add(rules.GATPOLY, frame.rect(pad))
    centres = [(finger.x0 + finger.x1) // 2 for finger in cell.fingers]
    for centre in centres:
        drawing.add(rules.CONT, frame.rect(Rect(centre - half, middle - half, centre + half, middle + half)))

    # source and drain strips
    for index, strip in enumerate(cell.strips):
        terminal = "s" if index % 2 == 0 else "d"
        if terminal in tile.strips_down:
            drawing.add(rules.METAL1, frame.rect(Rect(strip.x0, rail_top, strip.x1, strip.y1)))
        elif terminal == "s":
            drawing.add(rules.METAL1, frame.rect(Rect(strip.x0, tile.bars["s"][0], strip.x1, strip.y1)))
        else:
            drawing.add(rules.METAL1, frame.rect(Rect(strip.x0, strip.y0, strip.x1, tile.bars["d"][1])))

    # bars reach every strip or contact of their terminal and every stub slot
    reach = {}
    for index, strip in enumerate(cell.strips):
        reach.setdefault("s" if index % 2 == 0 else "d", []).extend([strip.x0, strip.x1])
    reach.setdefault("g", []).extend([min(centres) - half - rules.M1_END_CONT,
                                      max(centres) + half + rules.M1_END_CONT])
    for stub in tile.stubs:
        local = stub.slot - tile.x
        for terminal, (y0, y1) in tile.bars.items():
            if (y0 + y1) // 2 in stub.bars:
                reach[terminal].extend([local - rules.VIA_REACH, local + rules.VIA_REACH])
    for terminal, (y0, y1) in tile.bars.items():
        x0, x1 = min(reach[terminal]), max(reach[terminal])
        if x1 - x0 < rules.MIN_BAR_LENGTH:
            x0 = snap((x0 + x1) / 2 - rules.MIN_BAR_LENGTH / 2)
            x1 = x0 + rules.MIN_BAR_LENGTH
        drawing.add(rules.METAL1, frame.rect(Rect(x0, y0, x1, y1)))
