# Generates doc/plots/prescaler_layout.png from build/layout/prescaler.gds (make layout first).
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
COLOURS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# layers left out so that the devices and wires stay readable
HIDDEN = {"TopMetal1", "Vmim", "HeatTrans", "HeatRes", "TEXT", "EXTBlock", "SalBlock", "Substrate", "pSD", "NWell",
          "nBuLay", "Cont", "Metal5"}


def main():
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/prescaler.gds"
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/plots/prescaler_layout.png"
    if not source.is_file():
        raise SystemExit(f"plot: no layout {source}")
    if not COLOURS.is_file():
        raise SystemExit(f"plot: no layer properties {COLOURS}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(source), True)
    view.load_layer_props(str(COLOURS))
    shown = 0
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        name = properties.name.split(".")[0].split(" ")[0]
        properties.visible = bool(properties.source_layer >= 0) and name not in HIDDEN
        shown += properties.visible
        layer.next()
    if not shown:
        raise SystemExit("plot: no layer left to show")
    view.max_hier()
    view.zoom_fit()
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), 2400, 700)
    print(f"plot: wrote {target}")


if __name__ == "__main__":
    main()
