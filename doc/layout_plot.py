"""Draws the core's layout for the datasheet with its main parts outlined and named (run with the Python that has klayout)."""
import collections
import os
import re
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1600  # pixels, printed at page width
FONT_SIZE = 4  # KLayout's fixed font, about 19 pixels to a capital
LINE_PIXELS = 2
PAD_PIXELS = 4
GAP = 2.0  # um between a part and its label
CLEARANCE = 1.0  # um between a label and anything else
SLIDE_STEP = 1.0  # um
SLIDE_STEPS = 40
MARGIN = 3.0  # um
SIDE_ROOM = 12.0  # um beside the layout for labels

# DRAWN LAYERS
# GDS layer: (colour, KLayout dither pattern), in drawing order. Wells and
# metals are hollow so that the picture stays light.
STYLE = {
    "64/18": (0x9ccb9c, 1),  # deep n-well
    "64/20": (0xb3dbb3, 1),  # n-well
    "65/20": (0x4caf63, 0),  # diffusion
    "66/20": (0xe88a8a, 0),  # poly
    "68/20": (0xa3b6ea, 1),  # metal1
    "69/20": (0xeaa8da, 1),  # metal2
    "70/20": (0x8ed6e2, 1),  # metal3
    "71/20": (0xbca8ea, 1),  # metal4
    "89/44": (0xb8c4d6, 2),  # MIM top plate
}
DIFFUSION = (65, 20)
POLY = (66, 20)
DEEP_NWELL = (64, 18)

# ANNOTATION LAYERS
OUTLINE = (1000, 0)
TAG = (1001, 0)
TEXT = (1002, 0)
INK = 0x1a1a1a
PAPER = 0xffffff

# Magic writes each instance name into this GDS property.
NAME_PROPERTY = 61

# LATCH
# The latch and its set-reset latch are drawn flat in the top cell. They are
# found from their own net labels and grown over the flat diffusion and poly nearby.
LATCH_NETS = ("int_set", "int_clear", "latch_tail", "hold", "hold_b")
LATCH_REACH = 4.0  # um, a little over the row pitch

# A label goes on one side of its part's boxes, or of the clear box when one is given.
# A part without lines is not drawn and only keeps labels off its boxes.
Part = collections.namedtuple("Part", "lines boxes side clear merged", defaults=(None, False))


def fail(message):
    sys.exit(f"layout_plot: {message}")


# PART EXTENTS
def devices(top, names, part, pattern=None):
    """Box over the named devices and any whose name matches pattern. A device of
    several fingers is placed as name_1, name_2 and so on."""
    box = db.DBox()
    found = set()
    for instance in top.each_inst():
        name = instance.property(NAME_PROPERTY)
        if name is None:
            continue
        name = str(name)
        base = re.sub(r"_\d+$", "", name)
        wanted = {name, base} & set(names)
        if wanted or (pattern and re.search(pattern, name)):
            box += instance.dbbox()
            found |= wanted
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"{top.name} has no {', '.join(missing)}, so the {part} cannot be labelled")
    return box


def cells(top, pattern, part):
    box = db.DBox()
    for instance in top.each_inst():
        if re.search(pattern, instance.cell.name):
            box += instance.dbbox()
    if box.empty():
        fail(f"{top.name} has no {pattern} cell, so the {part} cannot be labelled")
    return box


def enclosing(layout, top, layer, inner, part):
    index = layout.find_layer(*layer)
    if index is not None:
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            box = shapes.shape().dbbox().transformed(shapes.dtrans())
            if inner.inside(box):
                return box
            shapes.next()
    fail(f"{top.name} has no {layer[0]}/{layer[1]} shape around the {part}")


def latch(layout, top):
    box = db.DBox()
    found = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if shape.text_string in LATCH_NETS:
                box += db.DPoint() + shape.dtext.trans.disp
                found.add(shape.text_string)
    missing = [net for net in LATCH_NETS if net not in found]
    if missing:
        fail(f"{top.name} has no label {', '.join(missing)}, so the latch cannot be labelled")

    # flat shapes of the top cell only, since every other device is a subcell
    shapes = []
    for layer in (DIFFUSION, POLY):
        index = layout.find_layer(*layer)
        if index is not None:
            shapes += [shape.dbbox() for shape in top.shapes(index).each()]
    while True:
        grown = db.DBox(box)
        for shape in shapes:
            if shape.overlaps(box.enlarged(LATCH_REACH, LATCH_REACH)):
                grown += shape
        if grown == box:
            break
        box = grown
    if not any(shape.overlaps(box) for shape in shapes):
        fail(f"{top.name} has no flat devices at the latch labels")
    return box


def parts(layout, top):
    island_devices = devices(top, ["XMpass", "XMpass_restore", "XMpass_restore_b", "XMpark"], "pump island")
    island = enclosing(layout, top, DEEP_NWELL, island_devices, "pump island")
    clamp = devices(top, ["XMclamp", "XMclamp_restore", "XMclamp_restore_b"], "clamp").enlarged(0.5, 0.5)
    pump = devices(top, ["XCpump"], "pump capacitor")
    pass_gate = [devices(top, [name], "pass gate coupling") for name in ("XCpass_gate_b", "XCpass_gate")]
    clamp_gate = [devices(top, [name], "clamp gate coupling") for name in ("XCclamp_gate", "XCclamp_gate_b")]
    logic = devices(top, ["XMpass_nor_na", "XMpass_drive_p", "XMclamp_nand_na", "XMclamp_drive_n"],
                    "gate-order logic", r"^XM(pass|clamp)_(nor|nand|delay\d|drive)_").enlarged(0.5, 0.5)
    divider = cells(top, r"res_xhigh_po", "divider array").enlarged(0.5, 0.5)
    divider_well = enclosing(layout, top, DEEP_NWELL, divider, "divider array")
    upper = devices(top, ["XCupper"], "divider compensation")
    lower = devices(top, ["XClower"], "divider compensation")
    preamplifier = devices(top, ["XMtail", "XMin_tap", "XMin_ref", "XMload_left", "XMload_right",
                                 "XMcross_left", "XMcross_right"], "preamplifier",
                           r"^XM(tail|in|load|cross)_").enlarged(0.5, 0.5)
    hysteresis = devices(top, ["XMhyst_source_lower", "XMhyst_source_middle", "XMhyst_source_upper"],
                         "hysteresis").enlarged(0.5, 0.5)
    latches = latch(layout, top).enlarged(0.5, 0.5)

    # The comparator is outlined as one shape, its rows above and the narrow latch below.
    rows = (preamplifier + hysteresis).enlarged(2.0, 2.0)
    latch_column = latches.enlarged(2.0, 2.0)
    latch_column.top = rows.bottom

    # placing order, most crowded first
    return [
        Part(["Cp"], [pump], "inside"),
        Part(["pass gate", "coupling"], pass_gate, "above"),
        Part(["clamp gate", "coupling"], clamp_gate, "above"),
        Part(["pump", "island"], [island], "below"),
        Part(["clamp"], [clamp], "below"),
        Part(["gate-order logic"], [logic], "below"),
        Part([], [divider_well], None),
        Part(["divider", "xhigh_po"], [divider], "inside"),
        Part(["Cupper"], [upper], "inside"),
        Part(["Clower"], [lower], "inside"),
        Part(["divider", "compensation"], [upper, lower], "above"),
        Part(["comparator"], [rows, latch_column], "above", merged=True),
        Part(["preamplifier"], [preamplifier], "right", rows),
        Part(["hysteresis"], [hysteresis], "right", rows),
        Part(["latch +", "SR latch"], [latches], "right", latch_column),
    ]


# FONT
def configure(view):
    view.set_config("background-color", "#%06x" % PAPER)
    view.set_config("grid-visible", "false")
    view.set_config("text-lazy-rendering", "false")
    view.set_config("default-font-size", str(FONT_SIZE))
    view.set_config("text-color", "#%06x" % INK)


def font_metrics():
    """Advance and line height of the fixed font in pixels, measured on a scratch view."""
    layout = db.Layout()
    cell = layout.create_cell("font")
    layer = layout.layer(1, 0)
    view = lay.LayoutView()
    view.show_layout(layout, False)
    configure(view)
    view.max_hier()
    size = (800, 100)

    def ink(text):
        cell.clear()
        label = db.DText(text, size[0] / 2, size[1] / 2)
        label.halign = db.HAlign.HAlignCenter
        label.valign = db.VAlign.VAlignCenter
        cell.shapes(layer).insert(label)
        pixels = view.get_pixels_with_options(size[0], size[1], 0, 1, 0, db.DBox(0, 0, *size))
        xs, ys = [], []
        for y in range(size[1]):
            for x in range(size[0]):
                if pixels.pixel(x, y) & 0xffffff != PAPER:
                    xs.append(x)
                    ys.append(y)
        if not xs:
            fail("KLayout drew no text on the scratch view")
        return max(xs) - min(xs) + 1, max(ys) - min(ys) + 1

    short, _ = ink("M" * 10)
    long, _ = ink("M" * 20)
    _, height = ink("Hg")
    return (long - short) / 10.0, height


# LABELS
def place(side, extent, reach, width, height, free):
    """First free spot for a label, sliding along its side of the part."""
    centre = extent.center()
    if side == "inside":
        candidates = [db.DPoint(centre.x - width / 2, centre.y - height / 2)]
    else:
        if side == "above":
            origin, step = db.DPoint(centre.x - width / 2, reach.top + GAP), db.DVector(1, 0)
        elif side == "below":
            origin, step = db.DPoint(centre.x - width / 2, reach.bottom - GAP - height), db.DVector(1, 0)
        else:
            origin, step = db.DPoint(reach.right + GAP, centre.y - height / 2), db.DVector(0, 1)
        candidates = [origin + step * (sign * distance * SLIDE_STEP)
                      for distance in range(SLIDE_STEPS + 1) for sign in (1, -1)]
    for corner in candidates:
        tag = db.DBox(corner, corner + db.DVector(width, height))
        if free(tag):
            return tag
    return None


def leaders(part, tag, width):
    """Lines out to a label that stands off from its part, none through the part's own boxes."""
    paths = []
    if part.side == "inside":
        return paths
    for box in part.boxes:
        if part.side == "above":
            start = db.DPoint(box.center().x, box.top)
        elif part.side == "below":
            start = db.DPoint(box.center().x, box.bottom)
        else:
            start = db.DPoint(box.right, box.center().y)
        end = db.DPoint(min(max(start.x, tag.left), tag.right), min(max(start.y, tag.bottom), tag.top))
        if start.distance(end) <= GAP + width:
            continue
        path = db.DPath([start, end], width)
        if any(path.bbox().overlaps(other) for other in part.boxes if other != box):
            continue
        paths.append(path)
    return paths


def annotate(layout, top, scale, frame):
    advance, line_height = (value / scale for value in font_metrics())
    line = LINE_PIXELS / scale
    pad = PAD_PIXELS / scale
    to_dbu = db.CplxTrans(layout.dbu).inverted()
    labelled = parts(layout, top)

    outlines = db.Region()
    drawn = db.Region()  # labels and leaders so far
    tags = []
    texts = []
    for part in labelled:
        if not part.lines:
            continue
        extent = db.DBox()
        for box in part.boxes:
            extent += box
        if part.merged:
            shape = db.Region()
            for box in part.boxes:
                shape.insert(to_dbu * box)
            shape.merge()
            outlines += shape - shape.sized(-round(line / layout.dbu))
        else:
            for box in part.boxes:
                outlines += db.Region(to_dbu * box) - db.Region(to_dbu * box.enlarged(-line, -line))

        # boxes of the other parts, less any group this part lies in
        blocked = drawn.dup()
        for other in labelled:
            if other is not part:
                for box in other.boxes:
                    if not extent.inside(box) and box not in part.boxes:
                        blocked.insert(to_dbu * box)

        def free(tag):
            if tag.left < frame.left or tag.right > frame.right:
                return False
            if part.side == "inside" and not tag.inside(extent.enlarged(-line, -line)):
                return False
            candidate = db.Region(to_dbu * tag.enlarged(CLEARANCE, CLEARANCE))
            for path in leaders(part, tag, line):
                candidate.insert(to_dbu * path)
            return (candidate & blocked).is_empty()

        width = max(len(text) for text in part.lines) * advance + 2 * pad
        height = len(part.lines) * line_height + 2 * pad
        reach = (extent + part.clear) if part.clear else extent
        tag = place(part.side, extent, reach, width, height, free)
        if tag is None:
            fail(f"there is no free place for the label '{' '.join(part.lines)}'")
        tags.append(tag)
        drawn.insert(to_dbu * tag)
        for path in leaders(part, tag, line):
            drawn.insert(to_dbu * path)
            outlines.insert(to_dbu * path)
        for number, text in enumerate(part.lines):
            label = db.DText(text, tag.center().x, tag.top - pad - (number + 0.5) * line_height)
            label.halign = db.HAlign.HAlignCenter
            label.valign = db.VAlign.VAlignCenter
            texts.append(label)

    return outlines, tags, texts


# VIEW
def main(gds, png):
    if not os.path.isfile(gds):
        fail(f"there is no layout {gds}; run make layout first")
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    top = tops[0] if len(tops) == 1 else layout.cell(os.path.splitext(os.path.basename(gds))[0])
    if top is None:
        fail(f"{gds} has several top cells and none is named after the file")

    # The width is fixed first, so that labels only add height.
    frame = top.dbbox().enlarged(SIDE_ROOM, 0)
    scale = WIDTH / (frame.width() + 2 * MARGIN)
    outlines, tags, texts = annotate(layout, top, scale, frame)
    view_box = db.DBox(frame)
    for tag in tags:
        view_box += tag
    view_box = view_box.enlarged(MARGIN, MARGIN)

    top.shapes(layout.layer(*OUTLINE)).insert(outlines.merged())
    tag_layer = layout.layer(*TAG)
    text_layer = layout.layer(*TEXT)
    for tag in tags:
        top.shapes(tag_layer).insert(tag)
    for text in texts:
        top.shapes(text_layer).insert(text)

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.clear_layers()
    # The text layer's frame is white because KLayout marks each text origin with a
    # dot in the frame colour, which would show between the words of a label.
    styles = [(source, colour, colour, dither) for source, (colour, dither) in STYLE.items()]
    styles += [("%d/%d" % OUTLINE, INK, INK, 0), ("%d/%d" % TAG, PAPER, PAPER, 0), ("%d/%d" % TEXT, INK, PAPER, 0)]
    for source, fill, border, dither in styles:
        properties = lay.LayerPropertiesNode()
        properties.source = source + "@1"
        properties.fill_color = fill
        properties.frame_color = border
        properties.dither_pattern = dither
        view.insert_layer(view.end_layers(), properties)
    configure(view)
    view.max_hier()

    height = round(WIDTH * view_box.height() / view_box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 1, 0, view_box, False)
    print(f"wrote {png} ({WIDTH} x {height} pixels)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_plot.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
