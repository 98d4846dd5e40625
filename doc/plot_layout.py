# Layout picture of a drawn block

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 1600
SPACE = 24


def render(view, box, height):
    view.zoom_box(box)
    return view.get_pixels(WIDTH, height)


def main():
    layout = ROOT / (sys.argv[1] if len(sys.argv) > 1 else "build/gds/ldo_core.gds")
    output = ROOT / (sys.argv[2] if len(sys.argv) > 2 else "doc/ldo_core_layout.png")
    strips = int(sys.argv[3]) if len(sys.argv) > 3 else 4

    # load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(layout))
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.active_cellview().cell.dbbox()

    # cut the long row into strips and stack them
    step = box.width() / strips
    height = int(WIDTH * box.height() / step) + 1
    picture = lay.PixelBuffer(WIDTH, (height + SPACE) * strips)
    picture.fill(0xffffffff)
    for index in range(strips):
        left = box.left + index * step
        strip = render(view, db.DBox(left, box.bottom, left + step, box.top), height)
        print(f"plot_layout.py: strip {index + 1} of {strips}, x {left:.0f} to {left + step:.0f} um")
        for y in range(height):
            for x in range(WIDTH):
                picture.set_pixel(x, index * (height + SPACE) + y, strip.pixel(x, y))

    output.parent.mkdir(parents=True, exist_ok=True)
    picture.write_png(str(output))
    print(f"plot_layout.py: wrote {output.relative_to(ROOT)}, {output.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
