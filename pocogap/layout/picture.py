# ----------------------------------------------------------------------------
# picture.py   floorplan picture of a drawn cell
# ----------------------------------------------------------------------------

# Runs in `klayout -zz -r` with -rd gds=... -rd png=... [-rd size=800].
# Only the layers that show the floorplan are drawn, each block's outline is
# named, and the picture is small enough to commit.

import sys

import pya

LAYERS = (
    ((1, 0),   "#3a8f3a", "Activ"),
    ((31, 0),  "#c8c83c", "NWell"),
    ((128, 0), "#b04040", "PolyRes"),
    ((26, 0),  "#8a4fc0", "TRANS"),
    ((36, 0),  "#d07020", "MIM"),
    ((30, 0),  "#3a6fd0", "Metal3"),
    ((50, 0),  "#20a0a0", "Metal4"),
)
NAMES = (1000, 0)


def _name_blocks(layout):
    # each child of the top cell gets its outline and its name, on a layer of
    # the picture only
    top = layout.top_cell()
    layer = layout.layer(*NAMES)
    prefix = top.name + "_"
    for instance in top.each_inst():
        name = instance.cell.name
        box = instance.bbox()
        label = name[len(prefix):] if name.startswith(prefix) else name
        top.shapes(layer).insert(pya.Text(label, pya.Trans(box.center().x, box.center().y)))
        frame = pya.Region(box) - pya.Region(box.enlarged(-300, -300))
        top.shapes(layer).insert(frame)


def main(settings):
    for key in ("gds", "png"):
        if not settings.get(key):
            raise ValueError(f"no -rd {key}=... given")
    size = int(settings.get("size") or 800)

    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "4")
    view.set_config("text-font", "0")
    index = view.load_layout(settings["gds"], False)
    _name_blocks(view.cellview(index).layout())
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = pya.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    props = pya.LayerPropertiesNode()
    props.source = f"{NAMES[0]}/{NAMES[1]}@{index + 1}"
    props.name = "blocks"
    props.frame_color = 0x000000
    props.fill_color = 0x000000
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(settings["png"], size, size)


try:
    main({key: globals().get(key) for key in ("gds", "png", "size")})
except (ValueError, RuntimeError) as error:
    sys.stderr.write(f"picture.py: {error}\n")
    sys.exit(1)
