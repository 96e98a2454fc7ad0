# Makes the layout pictures doc/bias_core.png, doc/bias_mirror.png, doc/bias_replica.png and doc/bias_amp.png
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
WIDTH = 800


def kit_colours():
    """The kit's layer properties, or None to keep KLayout's own colours."""
    if "PDK_ROOT" not in os.environ:
        return None
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    return path if path.is_file() else None


def render(name, colours):
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    png = ROOT / "doc" / f"{name}.png"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    if colours:
        view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()

    # keep the cell's aspect at a fixed width, oversampled twice
    box = view.active_cellview().layout().top_cell().dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(str(png), WIDTH, height, 0, 2, 0, db.DBox(), False)
    print(f"wrote {png.relative_to(ROOT)}: {WIDTH} x {height} px, {png.stat().st_size // 1024} kB")


def main():
    colours = kit_colours()
    print(f"layer colours from {colours or 'KLayout defaults'}")
    for name in ("bias_core", "bias_mirror", "bias_replica", "bias_amp"):
        render(name, colours)


if __name__ == "__main__":
    main()
