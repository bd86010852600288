"""Draws a small PNG of the built ilmota_core GDS (run with the Python that has the klayout module)."""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# GDS layer, colour and KLayout stipple (0 solid, 1 hollow); drawn bottom up
LAYERS = [
    ((64, 20), 0xe8e0a0, 0),   # nwell
    ((65, 20), 0x40a040, 0),   # diffusion
    ((65, 44), 0x80c080, 0),   # tap
    ((66, 20), 0xd04040, 0),   # poly
    ((67, 20), 0xa060c0, 5),   # li
    ((68, 20), 0x4060e0, 5),   # metal1
    ((69, 20), 0xe0a020, 9),   # metal2
    ((70, 20), 0x20b0b0, 0),   # metal3
    ((89, 44), 0x806040, 0),   # MIM top plate
    ((71, 20), 0x707070, 1),   # metal4
]


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/ilmota_core.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/layout.png"
    if not gds.is_file():
        sys.exit(f"plot_layout: no layout at {gds}; run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = 0xff000000 | colour
        node.frame_color = 0xff000000 | colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    box = view.cellview(index).layout().top_cell().dbbox()
    view.save_image_with_options(str(png), 1200, round(1200 * box.height() / box.width()), 0, 1, 0, db.DBox(), False)
    print(f"plot_layout: wrote {png}")


if __name__ == "__main__":
    main()
