# ---------------------------------------------------------------------------
# builder.py   one cell from its circuit and placement table
# ---------------------------------------------------------------------------

import datetime
from pathlib import Path

import gdstk

from . import pcells, rules
from .caps import block_width, cap_variant, draw_cap, place_caps, set_heights
from .channel import assign_tracks, interval
from .geometry import Drawing, Rect
from .netlist import Circuit, LayoutError
from .placement import Placement
from .rows import SlotBook, add_feeds, build_rows, draw_rows, mos_variant, place_row
from .wiring import draw_net, plan_routes

TIMESTAMP = datetime.datetime(2000, 1, 1)


def build(circuit: Circuit, placement: Placement, cache: Path | None = None) -> Drawing:
    caps = [circuit.device(name) for name in placement.caps]
    cap_variants = [cap_variant(device) for device in caps]
    mos_variants = [mos_variant(device) for device in circuit.devices if device.is_mos]
    cells = pcells.load(mos_variants + cap_variants, cache)

    lower, upper = build_rows(circuit, placement, cells)
    channel_nets = {stub.net for tile in lower.tiles + upper.tiles for stub in tile.stubs if stub.up}
    for device in caps:
        channel_nets.update(device.nets.values())
    add_feeds(lower, upper, channel_nets)

    book = SlotBook(placement.shields, placement.quiet, placement.alone)
    place_row(lower, book)
    place_row(upper, book)

    # caps beside both rows, above the channel past the end of the upper
    # row, or over the right end of the rows; the smallest cell wins
    cap_cells = [cells[variant] for variant in cap_variants]
    ends = {"beside": max(lower.right(), upper.right())}
    if caps and upper.tiles:
        ends["above"] = upper.right()
        ends["over"] = max(0, max(lower.right(), upper.right()) - block_width(cap_cells))
    candidates = [assemble(circuit, placement, lower, upper, book, caps, cap_cells, start,
                           mode != "beside", cache)
                  for mode, start in ends.items()]
    return min(candidates, key=lambda drawing: drawing.bbox().width * drawing.bbox().height)


def assemble(circuit, placement, lower, upper, book, caps, cap_cells, start, above, cache) -> Drawing:
    sites = place_caps(caps, cap_cells, start)

    # channel tracks
    xs = {}
    for tile in lower.tiles + upper.tiles:
        for stub in tile.stubs:
            if stub.up:
                xs.setdefault(stub.net, []).append(stub.slot)
    for site in sites:
        for net, x in site.landings():
            xs.setdefault(net, []).append(x)
    spans = {net: interval(values) for net, values in xs.items()}

    # matched pairs get one common span, so their tracks load them alike
    for first, second in placement.pairs:
        if first in spans and second in spans:
            common = (min(spans[first][0], spans[second][0]), max(spans[first][1], spans[second][1]))
            spans[first] = spans[second] = common
    # A wide net holds extra tracks right above its own, one placeholder each.
    below = {low: set(highs) for low, highs in book.below.items()}
    extra = {}
    for net in placement.wide:
        if net not in spans:
            continue
        chain = [net] + [f"{net}#{index}" for index in range(1, rules.WIDE_TRACKS)]
        for lower_net, upper_net in zip(chain, chain[1:]):
            spans[upper_net] = spans[net]
            below.setdefault(lower_net, set()).add(upper_net)
        below.setdefault(chain[-1], set()).update(below.get(net, set()) - set(chain))
        extra[net] = chain[1:]
    levels = assign_tracks(spans, below, placement.quiet, placement.clocks,
                           first=tuple(name for chain in extra.values() for name in chain),
                           shields=placement.shields, order=placement.order)
    for net, chain in extra.items():
        if [levels[name] for name in chain] != list(range(levels[net] + 1, levels[net] + len(chain) + 1)):
            raise LayoutError(f"channel: the tracks of wide net {net} are not adjacent")
        for name in chain:
            del spans[name]
    track_count = max(levels.values(), default=-1) + 1

    # vertical stack: lower row, channel, upper row
    lower.y0 = 0
    channel_low = lower.top + rules.CHANNEL_MARGIN
    track_y = {net: channel_low + rules.TRACK_WIDTH // 2 + level * rules.TRACK_PITCH
               for net, level in levels.items() if "#" not in net}
    widths = {net: rules.TRACK_WIDTH for net in track_y}
    for net, chain in extra.items():
        track_y[net] += len(chain) * rules.TRACK_PITCH // 2
        widths[net] = rules.TRACK_WIDTH + len(chain) * rules.TRACK_PITCH
    channel_high = channel_low + max(track_count, 1) * rules.TRACK_PITCH
    upper.y0 = channel_high + upper.top
    quiet_top = max((track_y[net] + rules.TRACK_PITCH for net in placement.quiet if net in track_y),
                    default=channel_low)
    upper_edge = upper.outer_edge() if upper.tiles else channel_high
    set_heights(sites, above, (quiet_top, channel_high), upper_edge)

    drawing = Drawing(circuit.name)
    draw_rows(drawing, lower, upper, max(lower.right(), upper.right()), cache)
    routes = plan_routes((lower, upper), sites, track_y, spans, widths)
    for net in sorted(routes):
        draw_net(drawing, routes[net], routes)
    for site in sites:
        draw_cap(drawing, site)
    draw_labels(drawing, circuit, placement, routes, (lower, upper))
    return drawing


# ===========================================================================
# Labels
# ===========================================================================

def draw_labels(drawing: Drawing, circuit: Circuit, placement: Placement, routes: dict, rows: tuple):
    rails = {}
    for row in rows:
        for segment in row.segments:
            rail = segment.rail
            if rail is not None and (segment.net not in rails or rail.width > rails[segment.net].width):
                rails[segment.net] = rail

    # A rail net takes its label on its longest rail, never on a channel
    # track: the port is where the supply enters, and a 0.2 um track put
    # 16 ohm in series with the fold and reference sources.
    names = list(circuit.ports) + [net for net in placement.labels if net not in circuit.ports]
    for net in names:
        route = routes.get(net)
        if net in rails:
            rail = rails[net]
            middle = (rail.x0 + rail.x1) // 2 // rules.GRID * rules.GRID
            drawing.label(rules.METAL1, net, Rect(middle - 200, rail.y0, middle + 200, rail.y1))
        elif route is not None and route.track is not None:
            track = route.track
            middle = (track.x0 + track.x1) // 2 // rules.GRID * rules.GRID
            drawing.label(rules.METAL3, net, Rect(middle - 100, track.y0, middle + 100, track.y1))
        else:
            raise LayoutError(f"{circuit.name}: net {net} has no wire to carry its label")


# ===========================================================================
# Output
# ===========================================================================

def write_gds(drawing: Drawing, path: Path) -> Rect:
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    devices = {cell.name: cell for cell, _, _, _ in drawing.references}
    for name in sorted(devices):
        library.add(devices[name])
    library.add(drawing.to_cell())
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path), timestamp=TIMESTAMP)
    return drawing.bbox()
