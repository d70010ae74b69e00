"""Section layout pictures"""

import os
import sys

import klayout.lay as lay

SECTIONS = ("pole1", "pole2", "pole3")
WIDTH, HEIGHT = 1600, 640

# Layers shown, drawing datatype, bottom up
SHOWN = {"NWell": 31, "Activ": 1, "GatPoly": 5, "PolyRes": 128, "Metal1": 8, "Metal2": 10, "Metal3": 30,
         "Metal4": 50, "Metal5": 67, "MIM": 36, "TopMetal1": 126}


def plot(section):
    gds = f"build/gds/{section}.gds"
    picture = f"doc/{section}_layout.png"
    if not os.path.exists(gds):
        raise SystemExit(f"plot_pole.py: {gds} is missing; run make layout first")

    # Load the drawing with the kit's colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")

    # Hide the layers that only mark
    wanted = set(SHOWN.values())
    for layer in view.each_layer():
        source = layer.source_layer, layer.source_datatype
        layer.visible = source[0] in wanted and source[1] == 0

    # Write the picture
    view.zoom_fit()
    os.makedirs(os.path.dirname(picture), exist_ok=True)
    view.save_image(picture, WIDTH, HEIGHT)
    size = os.path.getsize(picture)
    print(f"wrote {picture}: {size // 1024} kB")
    if size > 200 * 1024:
        sys.exit(f"plot_pole.py: {picture} is over 200 kB")


def main():
    for section in SECTIONS:
        plot(section)


if __name__ == "__main__":
    main()
