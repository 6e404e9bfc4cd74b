# ---------------------------------------------------------------------------
# __main__.py   renders every netlist and bench into build/
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

from . import ROOT, SizingError, read_sizing, render
from .benches import memory_deck, nearby_deck, settle_deck, transfer_deck

BUILD = ROOT / "build"


def main() -> int:
    try:
        sizing = read_sizing()
        stage = render("cm_stage.spice.j2", sizing)
        texts = {
            BUILD / "views" / "cm_stage.spice": stage,
            BUILD / "benches" / "transfer.sp": transfer_deck(sizing),
            BUILD / "benches" / "memory.sp": memory_deck(sizing),
            BUILD / "benches" / "settle.sp": settle_deck(sizing, stage),
            BUILD / "benches" / "nearby.sp": nearby_deck(sizing),
        }
    except SizingError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1

    for target, text in texts.items():
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
        print(f"wrote {target.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
