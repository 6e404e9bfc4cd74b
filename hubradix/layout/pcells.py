# ---------------------------------------------------------------------------
# pcells.py   kit device cells exported through klayout -zz
# ---------------------------------------------------------------------------

import datetime
import json
import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .. import kit
from . import rules
from .geometry import Rect
from .netlist import LayoutError

EXPORT_SCRIPT = Path(__file__).with_name("klayout_export.py")

# The export of every variant takes under a minute, so ten minutes means a
# hung klayout.
EXPORT_LIMIT_S = 600


@dataclass(frozen=True)
class Variant:
    pcell: str
    params: tuple          # (name, nm) pairs, in PCell order

    @property
    def cell_name(self) -> str:
        parts = [self.pcell] + [f"{name}{value}" for name, value in self.params]
        return "_".join(parts)

    def pcell_params(self) -> dict:
        values = {}
        for name, value in self.params:
            values[name] = str(value) if name == "ng" else f"{value / 1000:g}u"
        return values


@dataclass
class DeviceCell:
    variant: Variant
    cell: gdstk.Cell
    activ: Rect
    strips: list           # Metal1 source and drain strips, left to right
    fingers: list          # GatPoly fingers, left to right
    bbox: Rect
    implant: Rect = None   # pSD of a pmos


def mos_variant(kind: str, width: int, length: int, fingers: int) -> Variant:
    return Variant(kind, (("w", width), ("l", length), ("ng", fingers)))


def tap_variant(kind: str, width: int, length: int) -> Variant:
    return Variant(kind, (("w", width), ("l", length)))


def cap_variant(width: int, length: int) -> Variant:
    return Variant("cmim", (("w", width), ("l", length)))


# ===========================================================================
# Export
# ===========================================================================

def kit_klayout_path() -> Path:
    try:
        path = kit.kit_path() / "libs.tech" / "klayout"
    except kit.KitError as error:
        raise LayoutError(str(error)) from None
    if not path.is_dir():
        raise LayoutError(f"kit KLayout folder not found: {path}")
    return path


def export(variants: list, work: Path | None = None, limit_s: float = EXPORT_LIMIT_S) -> dict:
    klayout = shutil.which("klayout")
    if klayout is None:
        raise LayoutError("klayout not found on PATH")
    ordered = sorted(set(variants), key=lambda variant: variant.cell_name)
    request = [{"cell": variant.cell_name, "pcell": variant.pcell, "params": variant.pcell_params()}
               for variant in ordered]

    if work is not None:
        work.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="pcells_", dir=work) as folder:
        request_path = Path(folder).resolve() / "request.json"
        output_path = Path(folder).resolve() / "pcells.gds"
        request_path.write_text(json.dumps(request, indent=1))
        # The kit's PCell library writes preprocessed modules to the temporary
        # folder under fixed names, so two exports running at once (signoff
        # builds its faults side by side) overwrite each other's files.  Each
        # export gets its own temporary folder.
        private_tmp = Path(folder).resolve() / "tmp"
        private_tmp.mkdir()
        environment = dict(os.environ, KLAYOUT_PATH=str(kit_klayout_path()),
                           TMPDIR=str(private_tmp))
        try:
            result = subprocess.run(
                [klayout, "-zz", "-rd", f"request={request_path}", "-rd", f"output={output_path}",
                 "-r", str(EXPORT_SCRIPT)],
                capture_output=True, text=True, env=environment, cwd=folder, timeout=limit_s)
        except subprocess.TimeoutExpired:
            raise LayoutError(f"klayout did not finish the PCell export {EXPORT_SCRIPT.name} "
                              f"within its limit of {limit_s:g} s") from None
        if result.returncode != 0 or not output_path.is_file():
            detail = (result.stderr or result.stdout).strip().splitlines()[-5:]
            raise LayoutError("PCell export failed: " + " | ".join(detail))
        library = gdstk.read_gds(str(output_path), unit=1e-6)

    cells = {cell.name: cell for cell in library.cells}
    exported = {}
    for variant in ordered:
        cell = cells.get(variant.cell_name)
        if cell is None:
            raise LayoutError(f"PCell export wrote no cell {variant.cell_name}")
        exported[variant] = clean(cell)
    return exported


def load(variants: list, cache: Path | None = None) -> dict:
    ordered = sorted(set(variants), key=lambda variant: variant.cell_name)
    cells, missing = {}, []
    for variant in ordered:
        path = cache / f"{variant.cell_name}.gds" if cache else None
        if path is not None and path.is_file():
            library = gdstk.read_gds(str(path), unit=1e-6)
            found = [cell for cell in library.cells if cell.name == variant.cell_name]
            if found:
                cells[variant] = clean(found[0])
                continue
        missing.append(variant)

    if missing:
        fresh = export(missing, cache)
        for variant, cell in fresh.items():
            cells[variant] = cell
            if cache is not None:
                library = gdstk.Library(unit=1e-6, precision=1e-9)
                library.add(cell)
                library.write_gds(str(cache / f"{variant.cell_name}.gds"),
                                  timestamp=datetime.datetime(2000, 1, 1))
    return {variant: describe(variant, cells[variant]) for variant in ordered}


def clean(cell: gdstk.Cell) -> gdstk.Cell:
    # The tap cells carry text such as 'well' on NWell, which the extractor
    # would read as a net name shared by every well, so text is dropped.
    copy = gdstk.Cell(cell.name)
    for polygon in sorted(cell.polygons, key=polygon_key):
        copy.add(gdstk.Polygon(polygon.points, polygon.layer, polygon.datatype))
    return copy


def polygon_key(polygon):
    return (polygon.layer, polygon.datatype,
            tuple(tuple(round(float(value) * 1000) for value in point) for point in polygon.points))


def rect_of(polygon) -> Rect:
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return Rect(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))


def shapes_on(cell: gdstk.Cell, layer: tuple) -> list:
    found = {rect_of(polygon) for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == layer}
    return sorted(found, key=lambda rect: (rect.x0, rect.y0, rect.x1, rect.y1))


def describe(variant: Variant, cell: gdstk.Cell) -> DeviceCell:
    activ = shapes_on(cell, rules.ACTIV)
    bbox_points = cell.bounding_box()
    (x0, y0), (x1, y1) = bbox_points
    bbox = Rect(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
    activ_box = Rect.union(activ) if activ else bbox
    strips, fingers = [], []
    if variant.pcell in ("nmos", "pmos"):
        strips = [rect for rect in shapes_on(cell, rules.METAL1)
                  if rect.y0 <= activ_box.y0 + 100 and rect.y1 >= activ_box.y1 - 100]
        fingers = shapes_on(cell, rules.GATPOLY)
        fingers_count = dict(variant.params)["ng"]
        if len(fingers) != fingers_count or len(strips) != fingers_count + 1:
            raise LayoutError(f"PCell {variant.cell_name}: found {len(fingers)} gates and "
                              f"{len(strips)} contact strips, expected {fingers_count} and "
                              f"{fingers_count + 1}")
    implant = shapes_on(cell, rules.PSD)
    return DeviceCell(variant, cell, activ_box, strips, fingers, bbox,
                      Rect.union(implant) if implant else None)
