# Drawn blocks to one PNG

# Usage: $PYTHON_EXE scripts/layout_png.py OUT.png BLOCK...
# Reads build/layout/BLOCK.gds for each block, places the blocks side by side
# in one view with their names written below them, and renders the view with
# the kit's layer colours. A missing GDS stops the script with an error.

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
# layers left out of the picture: areaid, boundaries and text
HIDDEN = {(81, 4), (235, 4), (236, 0)}
GAP_UM = 4.0
WIDTH_PX = 1600


def fail(message):
    print(f"layout_png: error: {message}", file=sys.stderr)
    sys.exit(1)


def main(argv):
    if len(argv) < 3:
        fail("usage: layout_png.py OUT.png BLOCK...")
    out, blocks = argv[1], argv[2:]
    paths = [os.path.join(ROOT, "build", "layout", f"{b}.gds") for b in blocks]
    for path in paths:
        if not os.path.isfile(path):
            fail(f"{path} is missing: run make layout first")
    if not os.path.isfile(LYP):
        fail(f"the kit's layer colours {LYP} are missing")

    # gather the blocks side by side in one layout
    sheet = db.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell("layout_sheet")
    text_layer = sheet.layer(236, 0)
    x = 0.0
    label_height = 0.0
    for block, path in zip(blocks, paths):
        print(f"layout_png: reading {path}")
        src = db.Layout()
        src.read(path)
        tops = src.top_cells()
        if len(tops) != 1 or tops[0].name != block:
            fail(f"{path} has top cells {[c.name for c in tops]}, not {block} alone")
        cell = sheet.create_cell(block)
        cell.copy_tree(tops[0])
        box = cell.dbbox()
        if box.empty():
            fail(f"{path} is empty")
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        # name under the block
        height = max(2.0, 0.15 * box.height())
        label_height = max(label_height, height)
        label = db.DText(block, db.DTrans(x, -0.4 * height))
        label.size = height
        label.valign = db.VAlign.VAlignTop
        top.shapes(text_layer).insert(label)
        x += box.width() + GAP_UM

    # render with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "2")
    index = view.create_layout(False)
    view.active_cellview().layout().assign(sheet)
    view.active_cellview().cell_name = "layout_sheet"
    view.load_layer_props(LYP)
    view.add_missing_layers()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        src = sheet.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if src is not None and (src.layer, src.datatype) in HIDDEN and (src.layer, src.datatype) != (236, 0):
            node.visible = False
        if src is not None and (src.layer, src.datatype) == (236, 0):
            node.fill_color = 0x000000
            node.frame_color = 0x000000
            node.dither_pattern = 0
            node.visible = True
        it.next()
    view.max_hier()
    bbox = top.dbbox()
    bbox = db.DBox(bbox.left - 1, bbox.bottom - 1.6 * label_height, bbox.right + 1, bbox.top + 1)
    view.zoom_box(bbox)
    height_px = max(200, int(WIDTH_PX * bbox.height() / bbox.width()))
    view.save_image(out, WIDTH_PX, height_px)
    print(f"layout_png: wrote {out} ({os.path.getsize(out)} bytes, {WIDTH_PX} x {height_px} px)")


if __name__ == "__main__":
    main(sys.argv)
