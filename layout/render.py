"""Render the phase_sel GDS to a small PNG (about 1000 px wide) with KLayout's layout view, headless.

    $PYTHON_EXE layout/render.py build/layout/phase_sel.gds docs/plots/layout-phase_sel.png   (make layout-png)

Colours come from the kit's KLayout layer properties when $PDK_ROOT has them. Fails (exit 1) on a missing or
empty GDS, an unset PDK_ROOT, or when no picture is written.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000
# drawn layers shown (GDS layer, datatype): nwell, diff, tap, poly, licon, li1, mcon, met1, via, met2, via2, met3
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20)}


def main(argv):
    if len(argv) != 3:
        print("usage: render.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("error: PDK_ROOT is not set (the folder that holds the kit's sky130A, for its layer colours)",
              file=sys.stderr)
        return 1
    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        print(f"error: {gds} is missing or empty", file=sys.stderr)
        return 1
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        print(f"error: {gds} holds no drawn top cell", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.4")
    index = view.load_layout(gds, True)
    view.max_hier()
    lyp = os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    else:
        view.add_missing_layers()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        visible = (props.source_layer, props.source_datatype) in SHOWN
        # keep label layers (datatype 5) of the metals, where the port names are
        if props.source_datatype == 5 and props.source_layer in (67, 68, 69, 70):
            visible = True
        props.visible = visible
        view.set_layer_properties(it, props)
        it.next()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()) + 40)
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, WIDTH, height)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        print(f"error: no picture written to {png}", file=sys.stderr)
        return 1
    print(f"wrote {png} ({WIDTH} x {height} px, {os.path.getsize(png) // 1024} kB) from cell {top.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
