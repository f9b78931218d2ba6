"""Picture of a drawn block for the README: $PYTHON_EXE layout/render_png.py GDS PNG [WIDTH HEIGHT]."""

import os
import sys

import klayout.lay as lay

# Hidden so that the devices and wiring show through: well, implant and marker layers.
HIDDEN = {(64, 20), (93, 44), (94, 20), (95, 20), (81, 4), (81, 23), (81, 53), (235, 4), (64, 44), (64, 16)}


def render(gds, png, width=1600, height=560):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    layout = view.active_cellview().layout()
    for properties in view.each_layer():
        info = layout.get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
        if info is not None and (info.layer, info.datatype) in HIDDEN:
            properties.visible = False
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        sys.exit("usage: layout/render_png.py GDS PNG [WIDTH HEIGHT]")
    render(sys.argv[1], sys.argv[2], *(int(size) for size in sys.argv[3:]))
