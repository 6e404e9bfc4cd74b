# ---------------------------------------------------------------------------
# kit.py   kit paths, corners and the ngspice runner
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT          = "ihp-sg13g2"
PROJECT_ROOT = Path(__file__).resolve().parents[1]
DEFAULT_ROOT = "/opt/pdk"

# A stage bench takes at most a few minutes of one core, so an hour means a
# hung simulator.
NGSPICE_LIMIT_S = 3600

MOS_PROCESSES = ("tt", "ff", "ss", "fs", "sf")
CAP_CORNERS   = ("typ", "bcs", "wcs")


class KitError(Exception):
    pass


class NgspiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


# ===========================================================================
# Kit paths
# ===========================================================================

def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT") or DEFAULT_ROOT)


def kit_path(kit: str = KIT) -> Path:
    if kit != KIT:
        raise KitError(f"unknown kit '{kit}': only {KIT} is supported")

    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit folder {path} is missing (check PDK_ROOT)")
    return path


def spiceinit_path(kit: str = KIT) -> Path:
    path = kit_path(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"kit has no ngspice .spiceinit at {path}")
    return path


# ===========================================================================
# Corner libraries
# ===========================================================================

def mos_library(process: str, mismatch: bool = False) -> str:
    if process not in MOS_PROCESSES:
        raise KitError(f"unknown MOS process '{process}', expected one of {', '.join(MOS_PROCESSES)}")
    suffix = "_mismatch" if mismatch else ""
    return f".lib cornerMOSlv.lib mos_{process}{suffix}"


def cap_library(corner: str = "typ", mismatch: bool = False) -> str:
    if corner not in CAP_CORNERS:
        raise KitError(f"unknown MIM capacitor corner '{corner}', expected one of {', '.join(CAP_CORNERS)}")
    suffix = "_mismatch" if mismatch else ""
    return f".lib cornerCAP.lib cap_{corner}{suffix}"


# ===========================================================================
# Corners from a limits file
# ===========================================================================

def _number(entry: dict, key: str, where: str) -> float:
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{where}: '{key}' must be a number, found {value!r}")
    return float(value)


def read_corners(limits_file: str | Path) -> list[Corner]:
    path = Path(limits_file)
    if not path.is_file():
        raise KitError(f"limits file not found: {path}")

    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"limits file {path} cannot be read: {error}") from error

    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise KitError(f"no [[corner]] entry in {path}")

    corners = []
    for index, entry in enumerate(entries):
        where = f"{path} corner {index + 1}"
        name = entry.get("name")
        process = entry.get("process")
        if not isinstance(name, str) or not name:
            raise KitError(f"{where}: missing name")
        if process not in MOS_PROCESSES:
            raise KitError(f"{where}: unknown process {process!r}")
        corners.append(Corner(name, process, _number(entry, "temp", where), _number(entry, "vdd", where)))

    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise KitError(f"{path}: corner names repeat: {names}")
    return corners


# ===========================================================================
# Log checks and figures
# ===========================================================================

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_@][^\s=]*)\s*=\s*(\S+)")
NUMBER      = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
NON_FINITE  = ("nan", "inf", "infinity")
SEED_LINE   = re.compile(r"^\s*\.options?\b.*\bseed\s*=", re.IGNORECASE | re.MULTILINE)

# ngspice's resource report ends with 'Stack = 0 bytes.', which is not a figure.
REPORT_NAMES = frozenset({"Stack"})


def log_faults(log_text: str) -> list[str]:
    faults = []
    for line in log_text.splitlines():
        lowered = line.lower()
        if ("Error" in line or "ERROR" in line or "error:" in line
                or "timestep too small" in lowered
                or ("doanalyses" in lowered and "iteration limit" in lowered)
                or ("meas" in lowered and "failed" in lowered)):
            faults.append(line.strip())
    return faults


def parse_figures(log_text: str) -> dict[str, float]:
    figures: dict[str, float] = {}
    for line in log_text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) in REPORT_NAMES:
            continue

        # Measures print 'name = 1.2e-04 at= ...', so only the first token counts.
        name, token = match.group(1), match.group(2)
        if token.lower().lstrip("+-") in NON_FINITE:
            raise NgspiceError(f"figure {name} is not finite: {line.strip()}")
        if not NUMBER.match(token):
            continue

        value = float(token)
        if name in figures and figures[name] != value:
            raise NgspiceError(f"figure {name} printed twice with different values ({figures[name]}, {value})")
        figures[name] = value
    return figures


# ===========================================================================
# Runner
# ===========================================================================

def _with_seed(deck_text: str, seed: int) -> str:
    if SEED_LINE.search(deck_text):
        return deck_text

    # The first line of a deck is its title, so the option goes below it.
    title, _, body = deck_text.partition("\n")
    return f"{title}\n.option seed={int(seed)}\n{body}"


def run_ngspice(deck_text: str, folder: str | Path, *, seed: int = 1, kit: str = KIT,
                limit_s: float = NGSPICE_LIMIT_S) -> dict[str, float]:
    spiceinit = spiceinit_path(kit)

    executable = shutil.which("ngspice")
    if executable is None:
        raise NgspiceError("ngspice is not on PATH")

    folder = Path(folder)
    if folder.exists() and (not folder.is_dir() or any(folder.iterdir())):
        raise NgspiceError(f"run folder {folder} is not a fresh, empty folder")
    folder.mkdir(parents=True, exist_ok=True)

    # deck and kit set-up
    (folder / "deck.sp").write_text(_with_seed(deck_text, seed))
    init_text = spiceinit.read_text()
    (folder / ".spiceinit").write_text(init_text.rstrip("\n") + "\nset num_threads=1\n")

    # simulation
    # ROOT is the project's folder, as signoff sets it for its runs (bench decks
    # call benches/cpu.py through it).
    environment = dict(os.environ, PDK=kit, PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1",
                       ROOT=str(PROJECT_ROOT))
    log_path = folder / "run.log"
    with log_path.open("w") as log:
        try:
            result = subprocess.run([executable, "-b", "deck.sp"], cwd=folder, env=environment,
                                    stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=limit_s)
        except subprocess.TimeoutExpired:
            raise NgspiceError(f"ngspice did not finish {folder / 'deck.sp'} within its limit of "
                               f"{limit_s:g} s") from None
    log_text = log_path.read_text(errors="replace")

    # verdict
    faults = log_faults(log_text)
    if result.returncode != 0:
        first = f": {faults[0]}" if faults else ""
        raise NgspiceError(f"ngspice exited with code {result.returncode} in {log_path}{first}")
    if faults:
        raise NgspiceError(f"ngspice run failed in {log_path}: {faults[0]}")
    figures = parse_figures(log_text)
    if not figures:
        raise NgspiceError(f"deck printed no figure, see {log_path}")
    return figures
