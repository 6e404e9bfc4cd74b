# ---------------------------------------------------------------------------
# caps.py   cap_cmim sites beside, above or over the rows
# ---------------------------------------------------------------------------
# The bottom plate (Metal5) is reached by Via3 and Via4 in its margin. The
# top plate (TopMetal1) is extended over a Metal5 island left of the plate,
# which TopVia1, Via4 and Via3 bring down to the track of its net.

from dataclasses import dataclass

from . import pcells, rules
from .geometry import Drawing, Rect, snap
from .netlist import LayoutError, to_nm

ISLAND_SIZE  = 800
PLATE_MARGIN = 600         # Metal5 of the PCell past the MIM edge
ISLAND_GAP   = 1600        # island centre to MIM edge
CAP_GAP      = 2600        # MIM edge to the next island centre, TM1.b
ROW_GAP      = 800         # row end to the first island centre
MIM_MINIMUM  = 1140        # MIM.a


@dataclass
class CapSite:
    device: object
    cell: object
    x: int = 0             # MIM lower left corner
    y: int = 0
    island: int = 0        # x of the top plate landing
    plate: int = 0         # x of the bottom plate landing

    @property
    def width(self) -> int:
        return dict(self.cell.variant.params)["w"]

    @property
    def length(self) -> int:
        return dict(self.cell.variant.params)["l"]

    def landings(self) -> list:
        return [(self.device.nets["top"], self.island), (self.device.nets["bot"], self.plate)]

    def plate_y(self, track: int) -> int:
        return min(max(track, self.y - PLATE_MARGIN // 2), self.y + self.length + PLATE_MARGIN // 2)

    def plate_metal(self) -> Rect:
        # TopMetal1 of the top plate, widened to TM1.a where the PCell narrows it
        plate = Rect.union(pcells.shapes_on(self.cell.cell, rules.TOPMETAL1)).moved(self.x, self.y)
        x0, y0, x1, y1 = plate.x0, plate.y0, plate.x1, plate.y1
        if x1 - x0 < rules.TM1_WIDTH:
            x0 = snap((x0 + x1) / 2 - rules.TM1_WIDTH / 2)
            x1 = x0 + rules.TM1_WIDTH
        if y1 - y0 < rules.TM1_WIDTH:
            y0 = snap((y0 + y1) / 2 - rules.TM1_WIDTH / 2)
            y1 = y0 + rules.TM1_WIDTH
        return Rect(x0, y0, x1, y1)

    def island_y(self, track: int) -> int:
        plate = self.plate_metal()
        half = rules.TM1_WIDTH // 2
        return min(max(track, plate.y0 + half), plate.y1 - half)


def cap_variant(device) -> pcells.Variant:
    width, length = to_nm(device.params["w"]), to_nm(device.params["l"])
    for value, what in ((width, "w"), (length, "l")):
        if value % rules.GRID or value < MIM_MINIMUM:
            raise LayoutError(f"{device.name}: {what}={value} nm must be on the {rules.GRID} nm grid "
                              f"and at least {MIM_MINIMUM} nm")
    return pcells.cap_variant(width, length)


def block_width(cells: list) -> int:
    widths = [dict(cell.variant.params)["w"] for cell in cells]
    width = ROW_GAP + sum(ISLAND_GAP + width for width in widths) + CAP_GAP * (len(widths) - 1) \
        + PLATE_MARGIN
    if len(widths) > 1:
        width += PLATE_MARGIN // 2 + ISLAND_SIZE // 2
    return width


def place_caps(devices: list, cells: list, start: int) -> list:
    # The last cap takes its island right of the plate, past the channel
    # tracks that end under the block, so that its top plate's riser crosses
    # none of them.
    sites = []
    island = start + ROW_GAP
    for index, (device, cell) in enumerate(zip(devices, cells)):
        site = CapSite(device, cell)
        if index == len(devices) - 1 and len(devices) > 1:
            site.x = island + PLATE_MARGIN // 2
            site.island = site.x + site.width + ISLAND_GAP
        else:
            site.island = island
            site.x = island + ISLAND_GAP
        site.plate = site.x - PLATE_MARGIN // 2
        island = site.x + site.width + CAP_GAP
        sites.append(site)
    return sites


def set_heights(sites: list, above: bool, channel: tuple, ceiling: int):
    # Above the channel a cap hangs from the top edge of the upper row, down
    # over the upper tracks but never below channel[0].
    low, high = channel
    for site in sites:
        if above:
            site.y = max(low + PLATE_MARGIN, ceiling - PLATE_MARGIN - site.length)
        else:
            site.y = snap((low + high) / 2 - site.length / 2)


def draw_cap(drawing: Drawing, site: CapSite):
    drawing.place(site.cell.cell, site.x, site.y, False)

    drawing.add(rules.TOPMETAL1, site.plate_metal())
