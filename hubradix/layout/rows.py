# ---------------------------------------------------------------------------
# rows.py   device rows, stub slots, rails, taps and wells
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

from . import pcells, rules
from .geometry import centred, Drawing, Rect, snap
from .netlist import Circuit, LayoutError, to_nm
from .placement import Placement
from .tiles import Tile, draw_tile, plan_feed, plan_mos


@dataclass
class Frame:
    dx: int
    y0: int
    mirror: bool

    def y(self, value: int) -> int:
        return self.y0 - value if self.mirror else self.y0 + value

    def rect(self, rect: Rect) -> Rect:
        if self.mirror:
            return Rect(rect.x0 + self.dx, self.y0 - rect.y1, rect.x1 + self.dx, self.y0 - rect.y0)
        return rect.moved(self.dx, self.y0)


@dataclass
class Segment:
    net: str               # rail net: the substrate below, the well net above
    groups: list           # (matched, tiles) of each placement group
    well: bool
    rail: Rect = None

    @property
    def tiles(self) -> list:
        return [tile for _, tiles in self.groups for tile in tiles]

    def span(self):
        tiles = self.tiles
        if not tiles:
            return None
        return min(tile.left for tile in tiles), max(tile.right for tile in tiles)


@dataclass
class Row:
    upper: bool
    segments: list = field(default_factory=list)
    rail_top: int = 0      # frame y of the rail edge facing the devices
    top: int = 0           # frame y of the highest tile shape
    y0: int = 0            # absolute y of the frame origin

    @property
    def tiles(self) -> list:
        return [tile for segment in self.segments for tile in segment.tiles]

    def frame(self, dx: int = 0) -> Frame:
        return Frame(dx, self.y0, self.upper)

    def right(self) -> int:
        spans = [segment.span() for segment in self.segments if segment.span()]
        return max((span[1] for span in spans), default=0)

    def rail_centre(self) -> int:
        return self.frame().y(self.rail_top - rules.RAIL_WIDTH // 2)

    def outer_edge(self) -> int:
        return self.frame().y(self.rail_top - rules.RAIL_WIDTH)


# ===========================================================================
# Planning
# ===========================================================================

def mos_variant(device) -> pcells.Variant:
    width = to_nm(device.params["w"])
    length = to_nm(device.params["l"])
    fingers = int(device.params["ng"])
    for value, what in ((width, "w"), (length, "l")):
        if value % rules.GRID:
            raise LayoutError(f"{device.name}: {what}={value} nm is off the {rules.GRID} nm grid")
    if length < 130:
        raise LayoutError(f"{device.name}: l={length} nm is below 130 nm")
    finger = width // fingers
    if finger < 150 or finger * fingers != width or finger % rules.GRID:
        raise LayoutError(f"{device.name}: w={width} nm does not split into {fingers} fingers of "
                          f"at least 150 nm on the grid")
    if finger > rules.FINGER_MAX:
        raise LayoutError(f"{device.name}: fingers of {finger} nm are wider than the "
                          f"{rules.FINGER_MAX} nm for which the kit's model is valid")
    return pcells.mos_variant(device.kind, width, length, fingers)


def build_rows(circuit: Circuit, placement: Placement, cells: dict) -> tuple:
    def tiles_of(group, rail):
        tiles = [plan_mos(circuit.device(name), cells[mos_variant(circuit.device(name))], rail,
                          placement.wide)
                 for name in group.devices]
        for tile in tiles:
            if tile.name in group.spaced:
                tile.pitch = 2 * rules.SLOT_PITCH
        return tiles

    lower = Row(False, [Segment(placement.substrate, [], False)])
    for group in placement.nmos:
        tiles = tiles_of(group, placement.substrate)
        if group.matched:
            neutralise(tiles, placement.quiet)
        lower.segments[0].groups.append((group.matched, tiles))

    upper = Row(True)
    for group in placement.pmos:
        entry = (group.matched, tiles_of(group, group.well))
        if upper.segments and upper.segments[-1].net == group.well:
            upper.segments[-1].groups.append(entry)
        else:
            upper.segments.append(Segment(group.well, [entry], True))

    for row in (lower, upper):
        devices = [tile for tile in row.tiles if tile.cell is not None]
        bottom = min((min(strip.y0 for strip in tile.cell.strips) for tile in devices), default=0)
        row.rail_top = bottom - rules.BAR_HEIGHT - rules.BAR_GAP - rules.RAIL_GAP
        row.top = max((tile.top for tile in devices), default=0)
    return lower, upper


def face(tile, net: str, right: bool):
    # the stubs of net go to the right end of the tile, or to the left end
    tile.stubs.sort(key=lambda stub: (stub.net == net) == right)


def reach(tile, gate: str):
    for stub in tile.stubs:
        if stub.net == gate:
            stub.reach = rules.NEUTRAL_REACH


def neutralise(tiles: list, held: tuple):
    # The held gate couples to the input node in every hold phase, through
    # the diode's gate stubs that cross its track and through the switch.
    # The diode's drain moves by about -0.46 times the input, so the held
    # gate's stubs are set beside diode drain stubs wherever they can be, and
    # never beside a diode gate stub: every other diode unit turns its drain
    # stub to the left, and each held unit turns its gate to a diode drain
    # beside it or to its held neighbour. A gate stub beside a diode drain runs
    # on past its track by NEUTRAL_REACH, which sets the size of the
    # cancelling coupling.
    diodes = [index for index, tile in enumerate(tiles)
              if tile.device is not None and any(stub.up for stub in tile.stubs)
              and tile.device.nets["g"] not in held]
    for count, index in enumerate(diodes):
        tile = tiles[index]
        face(tile, tile.device.nets["d"], right=count % 2 == 0)
    for left, right in zip([-1] + diodes, diodes + [len(tiles)]):
        run = list(range(left + 1, right))
        if not run:
            continue
        drain_left = left >= 0 and tiles[left].stubs[-1].net == tiles[left].device.nets["d"]
        drain_right = right < len(tiles) and tiles[right].stubs[0].net == tiles[right].device.nets["d"]
        for position, index in enumerate(run):
            tile = tiles[index]
            if tile.device is None or not any(stub.up for stub in tile.stubs):
                continue
            gate = tile.device.nets["g"]
            if position == 0 and drain_left:
                face(tile, gate, right=False)
                reach(tile, gate)
            elif position == len(run) - 1 and drain_right:
                face(tile, gate, right=True)
                reach(tile, gate)
            else:
                # pairs of held units face each other with their gates
                face(tile, gate, right=position % 2 == 0)


def add_feeds(lower: Row, upper: Row, channel_nets: set):
    # A rail reaches the channel through a feed stub when its net has other
    # pins there or another rail segment.
    segments = [(lower, segment) for segment in lower.segments] + \
               [(upper, segment) for segment in upper.segments]
    counts = {}
    for _, segment in segments:
        counts[segment.net] = counts.get(segment.net, 0) + 1
    for row, segment in segments:
        if segment.net in channel_nets or counts[segment.net] > 1:
            # A feed after every group, so that a current into the track
            # reaches the rail near where it enters. With one feed at the
            # row end, the dumped reference ran along the vss track past the
            # hold capacitor's landing and lifted its plate by 3 mV in one
            # decision only.
            groups = []
            for group in segment.groups:
                feed = plan_feed(segment.net, row.rail_top - rules.RAIL_WIDTH // 2)
                groups += [group, (False, [feed])]
            segment.groups[:] = groups
            channel_nets.add(segment.net)


# ===========================================================================
# Slots
# ===========================================================================

class SlotBook:
    # Stubs of the lower row run up to their tracks and stubs of the upper row
    # down to theirs. Stubs of the two rows stand a slot pitch apart, or share
    # one x, which is allowed when the lower net's track can lie below the
    # upper net's. Those orderings must stay acyclic.

    def __init__(self, shields: tuple = (), quiet: tuple = (), alone: tuple = ()):
        self.used = ({}, {})          # lower, upper: stub x -> net
        self.below = {}               # net -> nets whose tracks must lie above it
        self.shields = set(shields)   # may lie above the quiet nets only
        self.quiet = set(quiet)
        self.alone = set(alone)       # nets that share no slot with the other row

    def reaches(self, start: str, goal: str) -> bool:
        stack, seen = [start], set()
        while stack:
            net = stack.pop()
            if net == goal:
                return True
            if net not in seen:
                seen.add(net)
                stack.extend(sorted(self.below.get(net, ())))
        return False

    def near(self, x: int, upper: bool) -> list:
        other = self.used[0 if upper else 1]
        return sorted(position for position in other if abs(position - x) < rules.SLOT_PITCH)

    def take(self, x: int, net: str, upper: bool) -> bool:
        near = self.near(x, upper)
        if near and near != [x]:
            return False
        other = self.used[0 if upper else 1].get(x)
        if other is not None and other != net:
            if {net, other} & self.alone:
                return False
            low, high = (other, net) if upper else (net, other)
            if self.reaches(high, low):
                return False
            # A shared slot under a shield would hold the shield's track up
            # until the lower net has one, and the track right above the
            # quiet net would go to another net.
            if high in self.shields and low not in self.quiet:
                return False
            self.below.setdefault(low, set()).add(high)
        self.used[1 if upper else 0][x] = net
        return True

    def next_try(self, x: int, upper: bool) -> int:
        # the next x that either shares a stub of the other row or clears it
        other = self.used[0 if upper else 1]
        options = [value for position in other
                   for value in (position, position + rules.SLOT_PITCH) if value > x]
        return min(options) if options else x + rules.SLOT_PITCH


def assign_slots(tile: Tile, left: int, book: SlotBook, upper: bool):
    tile.x = left - tile.body[0]
    x = left + rules.VIA_REACH
    for stub in [stub for stub in tile.stubs if stub.up] + [stub for stub in tile.stubs if not stub.up]:
        while stub.up and not book.take(x, stub.net, upper):
            x = book.next_try(x, upper)
        stub.slot = x
        x += tile.pitch


def place_row(row: Row, book: SlotBook):
    cursor = 0
    previous = None
    for segment in row.segments:
        if previous is not None and previous.net != segment.net:
            cursor += rules.NWELL_GAP + 2 * rules.NWELL_ENC_ACTIV
        for matched, tiles in segment.groups:
            start, pitch = None, None
            for index, tile in enumerate(tiles):
                left = cursor
                if pitch:
                    left = max(cursor, start + index * pitch)
                assign_slots(tile, left, book, row.upper)
                # matched tiles keep the pitch of the first, so every unit
                # sees the same stub pattern
                if matched and start is None:
                    start = left
                    pitch = tile.right - tile.left + rules.TILE_GAP
                cursor = tile.right + rules.TILE_GAP
        previous = segment


# ===========================================================================
# Drawing
# ===========================================================================

def draw_rows(drawing: Drawing, lower: Row, upper: Row, width: int, cache) -> None:
    for row in (lower, upper):
        for tile in row.tiles:
            draw_tile(drawing, tile, row.frame(tile.x), row.rail_top)
            if tile.cell is not None:
                drawing.place(tile.cell.cell, tile.x, row.y0, row.upper)

    taps = []
    for row in (lower, upper):
        for segment in row.segments:
            span = segment.span()
            if span is None:
                if row.upper or width <= 0:
                    continue
                span = (0, width)
            x0, x1 = span[0] - 200, span[1] + 200
            frame = row.frame()
            segment.rail = frame.rect(Rect(x0, row.rail_top - rules.RAIL_WIDTH, x1, row.rail_top))
            drawing.add(rules.METAL1, segment.rail)
            strap_rail(drawing, segment.rail)

            # one tap strip under the rail
            length = rules.NTAP_LENGTH if segment.well else rules.TAP_LENGTH
            tap_width = max(1000, (x1 - x0 - 400) // 1000 * 1000)
            variant = pcells.tap_variant("ntap1" if segment.well else "ptap1", tap_width, length)
            tap_x = snap((x0 + x1) / 2 - tap_width / 2)
            tap_low = row.rail_top - rules.RAIL_WIDTH // 2 - length // 2
            taps.append((variant, tap_x, frame.y(tap_low + length) if row.upper else frame.y(tap_low)))

            if segment.well:
                draw_well(drawing, row, segment, x0, x1)

    tap_cells = pcells.load([variant for variant, _, _ in taps], cache)
    for variant, x, y in taps:
        drawing.place(tap_cells[variant].cell, x, y, False)


def strap_rail(drawing: Drawing, rail: Rect):
    # Metal2 and Metal3 over every rail: the fold and reference sources draw
    # about 0.5 mA, and 12 mV of drop on a bare Metal1 rail cost the fold 50 uA.
    drawing.add(rules.METAL2, rail)
    drawing.add(rules.METAL3, rail)
    centre = (rail.y0 + rail.y1) // 2
    offset = rules.RAIL_WIDTH // 4
    x = rail.x0 + rules.RAIL_VIA_PITCH // 2
    while x + rules.RAIL_VIA_PITCH // 2 <= rail.x1:
        for y in (centre - offset, centre + offset):
            for layer in (rules.VIA1, rules.VIA2):
                drawing.add(layer, centred(x, y, rules.VIA_SIZE, rules.VIA_SIZE))
        x += rules.RAIL_VIA_PITCH


def draw_well(drawing: Drawing, row: Row, segment: Segment, x0: int, x1: int):
    frame = row.frame()
    devices = sorted((tile for tile in segment.tiles if tile.cell is not None), key=lambda tile: tile.x)
    top = max((tile.top for tile in devices), default=0)
    drawing.add(rules.NWELL, frame.rect(Rect(x0 - rules.NWELL_ENC_ACTIV,
                                             row.rail_top - rules.RAIL_WIDTH - 400,
                                             x1 + rules.NWELL_ENC_ACTIV,
                                             top + rules.NWELL_ENC_ACTIV)))

    # pSD bridges between neighbours, so no gap or notch under 0.31 um remains
    for left, right in zip(devices, devices[1:]):
        first, second = left.cell.implant.moved(left.x, 0), right.cell.implant.moved(right.x, 0)
        if second.x0 > first.x1:
            drawing.add(rules.PSD, frame.rect(Rect(first.x1, max(first.y0, second.y0),
                                                   second.x0, min(first.y1, second.y1))))
