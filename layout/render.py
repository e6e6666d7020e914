"""Render the phase_sel GDS to a PNG (1000 px wide) with KLayout's layout view, headless.

    $PYTHON_EXE layout/render.py build/layout/phase_sel.gds docs/plots/layout-phase_sel.png   (make layout-png)

Colours come from the kit's KLayout layer properties when $PDK_ROOT has them. Under the cell the picture holds, as
black text drawn by KLayout's text generator in the rendered copy only (the GDS is not written): the title (the
cell and the commit of the tree, python/ustapll/runlabel.py: its short HEAD, "+ local changes" for changed
tracked files, "commit unknown" without git), the cell's width x height and area from the GDS's bounding box, a
scale bar in um and the run label. Fails (exit 1) on a missing or empty GDS, an unset PDK_ROOT, or when no picture
is written.
"""
import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000
# drawn layers shown (GDS layer, datatype): nwell, diff, tap, poly, licon, li1, mcon, met1, via, met2, via2, met3
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20)}


def nice_length(span_um):
    """The scale bar's length: the largest of 1, 2 and 5 times a power of ten that is at most a fifth of
    `span_um` (the cell's width)."""
    if not span_um > 0:
        raise ValueError("the cell's width is not positive")
    target = span_um / 5
    p = 10 ** math.floor(math.log10(target))
    return max(m * p for m in (1, 2, 5) if m * p <= target)


def _text(x, y, text):
    a = lay.Annotation()
    a.p1 = a.p2 = db.DPoint(x, y)
    a.style = lay.Annotation.StyleLine
    a.fmt = text
    a.main_xalign = lay.Annotation.AlignLeft
    return a


def notes(box, title, lines, px_um):
    """KLayout annotations around the cell's bounding box `box` (um), `px_um` um a pixel: `title` above it; under
    it a scale bar (a ruler with its ticks and its length in um) and each of `lines`, one under the other; and
    the box (um) that holds the cell and them."""
    line = 18 * px_um                     # one text line of the view's annotation font, with its spacing
    out = [_text(box.left, box.top + 1.5 * line, title)]
    bar = nice_length(box.width())
    y = box.bottom - 3 * line
    ruler = lay.Annotation()
    ruler.p1, ruler.p2 = db.DPoint(box.left, y), db.DPoint(box.left + bar, y)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = "%g um" % bar
    out.append(ruler)
    y -= 1.5 * line
    for text in lines:
        out.append(_text(box.left, y, text))
        y -= line
    whole = db.DBox(box.left - 2 * line, y - line, box.right + 2 * line, box.top + 3 * line)
    return out, whole, bar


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

    # the picture's notes as annotations of the view (the layout and the GDS are not changed); the run label's
    # module imports no plotting library, so it runs under KLayout's Python
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
    from ustapll import runlabel
    box = top.dbbox()
    commit = runlabel.commit()
    label = runlabel.label(f"make layout-png (layout/render.py {os.path.basename(gds)})", "none (a drawing)",
                           "drawn layout, nwell to met3 shown")
    title = f"{top.name}: the drawn block (layout/phase_sel.tcl), {commit}"
    made_by, rest = label.split("; corner ", 1)
    lines = [f"{box.width():.2f} um x {box.height():.2f} um = {box.width() * box.height():.1f} um^2 "
             "(the cell's width x height, from the GDS's bounding box)",
             f"run label: {made_by};", f"corner {rest}"]
    margin = 1.08                         # the notes' box is a little taller than the cell's share of the picture
    px_um = margin * box.width() / WIDTH
    view.set_config("ruler-color", "#000000")
    view.set_config("grid-show-ruler", "false")
    anns, whole, bar = notes(box, title, lines, px_um)
    for ann in anns:
        view.insert_annotation(ann)
    height = int(round(WIDTH * whole.height() / whole.width()))
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, whole, False)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        print(f"error: no picture written to {png}", file=sys.stderr)
        return 1
    print(f"wrote {png} ({WIDTH} x {height} px, {os.path.getsize(png) // 1024} kB) from cell {top.name}: "
          f"{box.width():.2f} x {box.height():.2f} um, scale bar {bar:g} um, {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
