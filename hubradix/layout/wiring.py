# ---------------------------------------------------------------------------
# wiring.py   stubs, tracks and via stacks of every net
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

from . import rules
from .caps import ISLAND_SIZE
from .geometry import Drawing, Rect, centred


@dataclass
class Route:
    net: str
    track: Rect = None                            # Metal3 in the channel
    wires: list = field(default_factory=list)     # (layer, Rect)
    vias: list = field(default_factory=list)      # (layer, x, y) centres


def plan_routes(rows: tuple, sites: list, track_y: dict, spans: dict, widths: dict = None) -> dict:
    routes = {}

    def route(net: str) -> Route:
        return routes.setdefault(net, Route(net))

    for net, y in track_y.items():
        x0, x1 = spans[net]
        width = (widths or {}).get(net, rules.TRACK_WIDTH)
        route(net).track = Rect(x0, y - width // 2, x1, y + width // 2)

    # stubs up to a track or down to the rail
    floors, reaching = {}, []
    for row in rows:
        for tile in row.tiles:
            for stub in tile.stubs:
                current = route(stub.net)
                ys = [row.frame().y(bar) for bar in stub.bars]
                for y in ys:
                    current.vias.append((rules.VIA1, stub.slot, y))
                end = track_y[stub.net] if stub.up else row.rail_centre()
                current.vias.append((rules.VIA2 if stub.up else rules.VIA1, stub.slot, end))
                wire = Rect(stub.slot - rules.STUB_WIDTH // 2, min(ys + [end]) - rules.VIA_REACH,
                            stub.slot + rules.STUB_WIDTH // 2, max(ys + [end]) + rules.VIA_REACH)
                current.wires.append((rules.METAL2, wire))
                if row.upper:
                    floors[stub.slot] = min(floors.get(stub.slot, wire.y0), wire.y0)
                elif stub.reach:
                    reaching.append((current, len(current.wires) - 1, stub))

    # lower-row stubs that run on past their track stop short of any
    # upper-row stub at their slot
    for current, index, stub in reaching:
        layer, wire = current.wires[index]
        top = wire.y1 + stub.reach
        if stub.slot in floors:
            top = min(top, floors[stub.slot] - rules.M2_SPACE)
        if top > wire.y1:
            current.wires[index] = (layer, Rect(wire.x0, wire.y0, wire.x1, top))

    # capacitor plates through Metal4
    for site in sites:
        for net, x in site.landings():
            current = route(net)
            start = track_y[net]
            island = x == site.island
            end = site.island_y(start) if island else site.plate_y(start)
            current.vias.append((rules.VIA3, x, start))
            current.vias.append((rules.VIA4, x, end))
            current.wires.append((rules.METAL4, Rect(x - 200, min(start, end) - 200,
                                                     x + 200, max(start, end) + 200)))
            if island:
                reach = rules.TOPVIA1_SIZE // 2 + rules.TOPVIA1_TM1_ENC
                current.wires.append((rules.METAL5, centred(x, end, ISLAND_SIZE, ISLAND_SIZE)))
                current.vias.append((rules.TOPVIA1, x, end))
                plate = site.plate_metal()
                if x < plate.x0:
                    x0, x1 = x - reach, plate.x0 + rules.TM1_WIDTH
                else:
                    x0, x1 = plate.x1 - rules.TM1_WIDTH, x + reach
                current.wires.append((rules.TOPMETAL1, Rect(x0, end - rules.TM1_WIDTH // 2,
                                                            x1, end + rules.TM1_WIDTH // 2)))
    return routes


# ===========================================================================
# Drawing one net
# ===========================================================================

def draw_net(drawing: Drawing, route: Route, routes: dict):
    if route.track is not None:
        drawing.add(rules.METAL3, route.track)
    for layer, rect in route.wires:
        drawing.add(layer, rect)
    for layer, x, y in route.vias:
        size = rules.TOPVIA1_SIZE if layer == rules.TOPVIA1 else rules.VIA_SIZE
        drawing.add(layer, centred(x, y, size, size))
