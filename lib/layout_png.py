"""lib/layout_png.py - a PNG picture of a layout's top cell, rendered by KLayout's Python module
(klayout.lay, no GUI): every hierarchy level, zoomed to fit, the kit's layer colours (.lyp),
white background, no grid.  Block-generic; lib/layout.tcl (layout::png) starts it in the run
folder from an argument list.

    python3 layout_png.py GDS TOPCELL LYP PNG WIDTH HEIGHT

Writes PNG only.  Prints "RESULT pixels N" (pixels that are not background) and
"RESULT size W H".  Any failure (no klayout module, no such cell, an empty cell or picture)
is one line "png: ..." and exit 1.
"""
import sys


def fail(msg):
    print("png: " + msg)
    sys.exit(1)


def main(argv):
    if len(argv) != 7:
        fail("usage: layout_png.py GDS TOPCELL LYP PNG WIDTH HEIGHT")
    gds, top, lyp, png, width, height = argv[1:]
    try:
        import klayout.db  # noqa: F401  (the layout database the view reads)
        import klayout.lay as lay
    except ImportError as e:
        fail("no klayout module in %s (%s)" % (sys.executable, e))
    try:
        w, h = int(width), int(height)
    except ValueError:
        fail("size %s x %s is not two integers" % (width, height))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    try:
        index = view.load_layout(gds, True)
    except RuntimeError as e:
        fail("cannot read %s: %s" % (gds, str(e).splitlines()[0] if str(e) else "?"))
    cv = view.cellview(index)
    cell = cv.layout().cell(top)
    if cell is None:
        fail("no cell %s in %s" % (top, gds))
    if cell.bbox().empty():
        fail("cell %s is empty in %s" % (top, gds))
    cv.cell = cell
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()

    # what is drawn: shapes and labels (no grid, no ruler)
    pb = view.get_pixels(w, h)
    n = 0
    for y in range(pb.height()):
        for x in range(pb.width()):
            if pb.pixel(x, y) & 0xffffff != 0xffffff:
                n += 1
    if n == 0:
        fail("picture of %s is empty (no layer of %s drawn)" % (top, lyp))
    view.save_image(png, w, h)
    print("RESULT pixels %d" % n)
    print("RESULT size %d %d" % (w, h))


if __name__ == "__main__":
    main(sys.argv)
