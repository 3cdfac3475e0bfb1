#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_extracted.py   Merge parallel fingers of the extracted core blocks
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from auclane.netlist_merge import NetlistError, merge_netlist  # noqa: E402

GENERATOR = "layout/merge_extracted.py"


def main():
    parser = argparse.ArgumentParser(description="Merge parallel MOS fingers of Magic's netlists")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--source", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--out", default="build/merged", help="folder for the merged CELL.spice")
    parser.add_argument("--copies", action="store_true",
                        help="write each group as one finger with m copies")
    options = parser.parse_args()

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in options.cells:
        source = Path(options.source) / f"{cell}.spice"
        target = out / f"{cell}.spice"
        try:
            result = merge_netlist(source.read_text(), source.as_posix(), GENERATOR, options.copies)
        except (OSError, NetlistError) as error:
            target.unlink(missing_ok=True)
            sys.exit(f"merge_extracted: {source}: {error}")
        target.write_text(result.text)
        print(f"{cell}: {result.summary()}, written to {target.as_posix()}")


if __name__ == "__main__":
    main()
