#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py   PNG pictures of the drawn core blocks
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
                    / "tech" / "sg13g2.lyp")
LONGEST = 900


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    scale = LONGEST / max(box.width(), box.height())
    width, height = int(box.width() * scale), int(box.height() * scale)
    view.save_image_with_options(str(png), width, height, 0, 1, 0, box, False)
    print(f"{png}: {png.stat().st_size // 1024} kB")


def main(names):
    for name in names:
        gds = Path("build/gds") / f"{name}.gds"
        if not gds.is_file():
            raise SystemExit(f"plot_layout: {gds} is missing, run make layout first")
        render(gds, Path("doc") / f"layout_{name}.png")


if __name__ == "__main__":
    main(sys.argv[1:] or ["bias_ref", "code_bank", "delay_gen"])
