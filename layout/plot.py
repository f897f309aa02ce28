# Layout pictures
import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
PICTURES = {"sram_cell": (640, 640), "sram_array": (900, 900)}


def layer_properties():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.exists():
        raise SystemExit(f"plot: the kit's layer properties are missing at {path}")
    return path


def plot(name, size):
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    if not gds.exists():
        raise SystemExit(f"plot: {gds} is missing, run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    view.zoom_fit()
    path = ROOT / "doc" / f"{name}.png"
    view.save_image(str(path), *size)
    print(f"plot: wrote {path}")


def main():
    for name, size in PICTURES.items():
        plot(name, size)


if __name__ == "__main__":
    sys.exit(main())
