# ---------------------------------------------------------------------------
# post.py   figures of a stage bench from its data file
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hubradix.measure import (BenchDataError, memory_figures, nearby_figures, print_figures, settle_figures,
                              transfer_figures)

FIGURES = {"transfer": transfer_figures, "memory": memory_figures, "settle": settle_figures,
           "nearby": nearby_figures}

if len(sys.argv) != 2 or sys.argv[1] not in FIGURES:
    print(f"usage: post.py {{{','.join(FIGURES)}}}", file=sys.stderr)
    sys.exit(2)

bench = sys.argv[1]
folder = Path(os.environ.get("SIGNOFF_DIR", "."))

try:
    figures = FIGURES[bench]((folder / f"{bench}.dat").read_text())
except (OSError, BenchDataError) as error:
    print(f"{bench}: no figures: {error}", file=sys.stderr)
    sys.exit(1)

print_figures(figures)
