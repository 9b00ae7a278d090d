"""Picture of the routed logic."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
PNG = ROOT / "doc" / "logic_layout.png"
SIZE_PX = 640
# drawing layers shown: Metal1 to Metal5 and TopMetal1/2 (the grid); wells and diffusion hide the routes
SHOWN = {8, 10, 30, 50, 67, 126, 134}


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "flow"
    gds = out / "orfs" / "results" / "ihp-sg13g2" / "cal_seq" / "base" / "6_final.gds"
    if not gds.is_file():
        raise SystemExit(f"layout_png: {gds} is missing; run flow/run_flow.sh first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PLATFORM / "sg13g2.lyp"))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = node.source_layer in SHOWN and node.source_datatype == 0
        layers.next()
    view.zoom_fit()
    view.save_image(str(PNG), SIZE_PX, SIZE_PX)
    print(f"layout_png: wrote {PNG.relative_to(ROOT)}, {PNG.stat().st_size} bytes")


if __name__ == "__main__":
    main(sys.argv)
