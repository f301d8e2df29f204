import os
import subprocess
import sys

import klayout.db as db

# LAYERS

LAYERS = {
    "diff": (65, 20),
    "poly": (66, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
BOUNDARY = (235, 4)
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3", "met4": "via4"}

# Cut size, spacing, enclosures below and above, least pads below and above
CUTS = {
    "mcon": (0.17, 0.19, 0.0, 0.06, 0.17, 0.29),
    "via1": (0.15, 0.17, 0.085, 0.085, 0.32, 0.32),
    "via2": (0.2, 0.2, 0.085, 0.085, 0.37, 0.5),
    "via3": (0.2, 0.2, 0.09, 0.09, 0.5, 0.5),
    "via4": (0.8, 0.8, 0.19, 0.31, 1.18, 2.0),
}
GRID = 0.005

# DEVICES

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = os.path.join(PDK_ROOT, "sky130A/libs.tech/magic/sky130A.magicrc")

DEVICES = {}  # kit device and parameters by cell name, added by each cell's section

GENERATOR = """proc generate {name device settings} {
    load $name
    set p [sky130::sky130_fd_pr__${device}_defaults]
    foreach {key value} $settings { dict set p $key $value }
    sky130::sky130_fd_pr__${device}_draw $p
    save $name
    gds write $name.gds
}
"""


def generate(folder):
    os.makedirs(folder, exist_ok=True)

    # Magic would load an old .mag of the same name and draw over it
    for name in DEVICES:
        for suffix in (".mag", ".gds"):
            path = os.path.join(folder, name + suffix)
            if os.path.exists(path):
                os.remove(path)

    script = GENERATOR
    for name, (device, values) in DEVICES.items():
        settings = " ".join(f"{key} {value}" for key, value in values.items())
        script += f"generate {name} {device} {{{settings}}}\n"
    script += "quit -noprompt\n"
    with open(os.path.join(folder, "devices.tcl"), "w") as handle:
        handle.write(script)
    with open(os.path.join(folder, "devices.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "devices.tcl"],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                       check=True)

    # Magic exits cleanly even when a draw procedure fails
    missing = [name for name in DEVICES if not os.path.exists(os.path.join(folder, name + ".gds"))]
    if missing:
        sys.exit(f"Magic wrote no GDS for {', '.join(missing)}, see {folder}/devices.log")


def load_devices(layout, folder):
    cells = {}
    for name in DEVICES:
        source = db.Layout()
        source.read(os.path.join(folder, name + ".gds"))
        # Magic's fixed-bbox marker would give the flattened cell many boundaries
        boundary = source.find_layer(*BOUNDARY)
        if boundary is not None:
            source.clear_layer(boundary)
        cells[name] = layout.create_cell(name)
        cells[name].copy_tree(source.top_cell())
    return cells


def place(cell, device_cell, x, y, mirror=False, rotate=0):
    # mirror flips the device left to right after the rotation
    trans = db.DCplxTrans(1, rotate, False, 0, 0)
    if mirror:
        trans = db.DCplxTrans(db.DTrans.M90) * trans
    trans = db.DCplxTrans(snap(x), snap(y)) * trans
    cell.insert(db.DCellInstArray(device_cell.cell_index(), trans))
    return trans


def shapes_of(device_cell, layer, trans=db.DCplxTrans()):
    # merged boxes, largest first
    layout = device_cell.layout()
    region = db.Region(device_cell.begin_shapes_rec(layout.find_layer(*LAYERS[layer]))).merged()
    boxes = [trans * polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    return sorted(boxes, key=lambda b: -b.area())


# WIRING

def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut_array(cell, cut, x, y, columns, rows):
    size, space = CUTS[cut][:2]
    pitch = size + space
    left = snap(x - (columns * pitch - space) / 2)
    bottom = snap(y - (rows * pitch - space) / 2)
    for column in range(columns):
        for row in range(rows):
            x1, y1 = left + column * pitch, bottom + row * pitch
            box(cell, cut, x1, y1, x1 + size, y1 + size)


def cuts(cell, cut, x1, y1, x2, y2, margin_x=None, margin_y=None):
    # as many cuts as fit, by default inside the larger metal enclosure
    size, space, below, above = CUTS[cut][:4]
    margin_x = max(below, above) if margin_x is None else margin_x
    margin_y = max(below, above) if margin_y is None else margin_y
    pitch = size + space
    columns = int((abs(x2 - x1) - 2 * margin_x + space) / pitch + 1e-6)
    rows = int((abs(y2 - y1) - 2 * margin_y + space) / pitch + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {cut} in {x1} {y1} {x2} {y2}")
    cut_array(cell, cut, (x1 + x2) / 2, (y1 + y2) / 2, columns, rows)


def via_stack(cell, x, y, bottom, top, width=None, height=None, columns=1, rows=1):
    # A pad size gives every metal that pad, filled with cuts. Without one, each metal
    # gets the least pad around columns by rows cuts.
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    pads = []
    for lower, upper in zip(levels, levels[1:]):
        cut = CUT_ABOVE[lower]
        size, space, below, above, least_below, least_above = CUTS[cut]
        if width is None:
            span_x = columns * (size + space) - space
            span_y = rows * (size + space) - space
            pads += [(lower, max(span_x + 2 * below, least_below), max(span_y + 2 * below, least_below)),
                     (upper, max(span_x + 2 * above, least_above), max(span_y + 2 * above, least_above))]
            cut_array(cell, cut, x, y, columns, rows)
        else:
            pads += [(lower, width, height), (upper, width, height)]
            cuts(cell, cut, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    for metal, pad_x, pad_y in dict.fromkeys(pads):
        box(cell, metal, x - pad_x / 2, y - pad_y / 2, x + pad_x / 2, y + pad_y / 2)


def label(cell, layer, x, y, text):
    index = cell.layout().layer(*LABELS[layer])
    cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def stripe_bars(cell, x_first, count, first_up, up, down):
    # Alternate stripes of a multi-finger device rise to the met2 bar above it or drop to the one below
    for index in range(count):
        x = x_first + 0.48 * index
        y1, y2 = up if (index % 2 == 0) == first_up else down
        box(cell, "met1", x - 0.13, y1, x + 0.13, y2)
        cuts(cell, "via1", x - 0.13, y1, x + 0.13, y2, margin_x=0.055)


# GM_CELL

BYPASS_W, BYPASS_L = 24.4, 20.46  # four of these make the tail bypass

# Gate contacts of an L = 0.15 device alternate between the top and bottom rows,
# so both gate bars are strapped. Ring metal is asked for only on the side that
# is wired, to leave the other ring sides free for met1 crossings.
DEVICES.update({
    "gm_mp": ("pfet_01v8", {"w": 10, "l": 0.15, "nf": 20, "viagt": 100}),
    "gm_mn": ("nfet_01v8_lvt", {"w": 6, "l": 0.15, "nf": 8, "viagb": 100}),
    "gm_cc": ("cap_mim_m3_1", {"w": 11, "l": 11}),
    "gm_cbn": ("cap_mim_m3_1", {"w": 16, "l": 16}),
    "gm_cb": ("cap_mim_m3_1", {"w": BYPASS_W, "l": BYPASS_L}),
    "gm_rb": ("res_high_po_0p35", {"l": 8.2, "viagr": 100}),
})


def gm_cell(layout, devices):
    cell = layout.create_cell("gm_cell")

    # tail bypass array, bottom plates merged into one vss plane
    # A Magic MIM cell has its origin 0.73 um right of the capm centre, and its met3
    # plate reaches 0.2 um past capm except on the contact side, where it reaches 1.66 um.
    column_left = BYPASS_W / 2 + 0.93
    column_right = column_left + BYPASS_W + 2.66
    row_bottom = BYPASS_L / 2 + 0.2
    row_top = row_bottom + BYPASS_L + 1.2
    array_right = column_right + BYPASS_W / 2 + 0.93
    array_top = row_top + BYPASS_L / 2 + 0.2
    for row in (row_bottom, row_top):
        # left column flipped, so every bottom-plate contact faces outwards
        place(cell, devices["gm_cb"], column_left, row, mirror=True)
        place(cell, devices["gm_cb"], column_right, row)
    box(cell, "met3", 0, 0, array_right, array_top)

    # device row
    # Unrelated met3 must stay 1.34 um from any capm, which sets the gaps on both
    # sides of xcc and xrb. xcbn is raised to keep 0.84 um from the array's capm.
    y0 = array_top + 8.2
    xp = 5.7
    xn = xp + 9.9
    xc = xn + 11.35
    xr = xc + 7.1
    xb = xr + 10.35
    yb = y0 + 0.5
    place(cell, devices["gm_mp"], xp, y0)
    place(cell, devices["gm_mn"], xn, y0)
    place(cell, devices["gm_cc"], xc, y0)
    place(cell, devices["gm_rb"], xr, y0)
    place(cell, devices["gm_cbn"], xb, yb)

    # MP source and drain bars
    stripe_bars(cell, xp - 4.8, 21, True, (y0 + 0.5, y0 + 4.6), (y0 - 4.6, y0 - 0.5))
    box(cell, "met2", xp - 4.95, y0 + 0.5, xp + 4.95, y0 + 6.5)
    box(cell, "met2", xp - 4.95, y0 - 4.6, xp + 4.95, y0 - 0.5)

    # MP n-well ring to vdd
    box(cell, "met1", xp - 5.345, y0 + 5.70, xp + 5.345, y0 + 5.96)
    cuts(cell, "via1", xp - 4.9, y0 + 5.70, xp + 4.9, y0 + 5.96, margin_y=0.055)

    # MP gate bars, joined beside the ring
    box(cell, "met1", xp - 4.225, y0 + 5.205, xp + 6.7, y0 + 5.435)
    box(cell, "met1", xp - 4.705, y0 - 5.435, xp + 6.7, y0 - 5.205)
    box(cell, "met1", xp + 5.9, y0 - 5.435, xp + 6.7, y0 + 5.435)

    # MN source and drain bars
    stripe_bars(cell, xn - 1.92, 9, False, (y0 + 0.4, y0 + 2.9), (y0 - 2.9, y0 - 0.4))
    box(cell, "met2", xn - 2.05, y0 + 0.4, xn + 2.05, y0 + 2.9)
    box(cell, "met2", xn - 2.05, y0 - 2.9, xn + 2.05, y0 - 0.4)

    # MN gate bars and gn riser
    box(cell, "met1", xn - 1.345, y0 + 3.16, xn + 3.5, y0 + 3.39)
    box(cell, "met1", xn - 1.825, y0 - 3.39, xn + 3.5, y0 - 3.16)
    box(cell, "met1", xn + 2.9, y0 - 3.39, xn + 3.5, y0 + 3.39)
    via_stack(cell, xn + 3.3, y0 + 2.745, "met1", "met4", 0.8, 1.29)

    # tank straps
    box(cell, "met3", xp - 5.5, y0 + 0.5, xn + 2.5, y0 + 5.6)
    box(cell, "met3", xp - 5.5, y0 - 5.6, xc - 5.9, y0 - 0.5)
    cuts(cell, "via2", xp - 4.95, y0 - 4.6, xp + 4.95, y0 - 0.5)
    cuts(cell, "via2", xn - 2.05, y0 + 0.5, xn + 2.05, y0 + 2.9)
    box(cell, "met2", xp + 5.9, y0 + 0.8, xp + 6.7, y0 + 5.0)
    cuts(cell, "via1", xp + 5.9, y0 + 0.8, xp + 6.7, y0 + 5.0)
    cuts(cell, "via2", xp + 5.9, y0 + 0.8, xp + 6.7, y0 + 5.0)

    # vdd rail
    box(cell, "met3", xp - 5.5, y0 + 6.0, xp + 5.5, y0 + 8.0)
    cuts(cell, "via2", xp - 4.95, y0 + 6.0, xp + 4.95, y0 + 6.5)

    # tail riser from MN source to the bypass strap
    # Keep the met3 landing small and high, at least 1.34 um from the bypass MIMs.
    box(cell, "met2", xn + 0.2, y0 - 7.85, xn + 2.0, y0 - 0.4)
    box(cell, "met3", xn + 0.2, y0 - 6.65, xn + 2.0, y0 - 6.05)
    cuts(cell, "via2", xn + 0.2, y0 - 6.65, xn + 2.0, y0 - 6.05)
    cuts(cell, "via3", xn + 0.2, y0 - 6.65, xn + 2.0, y0 - 6.05)
    via_stack(cell, xn + 1.1, y0 - 6.95, "met4", "met5", 1.8, 1.8)

    # MN ring down to the vss plane
    box(cell, "met1", xn - 2.4, y0 - 7.85, xn - 0.6, y0 - 3.67)
    via_stack(cell, xn - 1.5, y0 - 6.95, "met1", "met3", 1.8, 1.8)
    box(cell, "met3", xn - 2.4, array_top - 0.2, xn - 0.6, y0 - 6.05)

    # gn from the riser to the coupling MIM and on to xrb
    box(cell, "met4", xn + 2.9, y0 + 2.1, xc - 5.7, y0 + 3.39)
    box(cell, "met4", xc - 6.0, y0 + 5.0, xc + 4.5, y0 + 7.0)
    box(cell, "met4", xc - 6.0, y0 + 6.0, xr + 0.2, y0 + 7.0)
    box(cell, "met1", xr - 0.2, y0 + 5.3, xr + 0.2, y0 + 6.15)
    via_stack(cell, xr, y0 + 5.725, "met1", "met4", 0.4, 0.85)
    box(cell, "met4", xr - 0.2, y0 + 5.3, xr + 0.2, y0 + 7.0)

    # vbn from xrb to the vbn MIM
    box(cell, "met1", xr - 0.2, y0 - 6.15, xr + 0.2, y0 - 5.3)
    via_stack(cell, xr, y0 - 5.725, "met1", "met4", 0.4, 0.85)
    box(cell, "met4", xr - 0.2, y0 - 6.15, xb - 8.2, y0 - 5.3)

    # xrb ring to the vss plate of the vbn MIM
    box(cell, "met1", xr + 0.6, y0 - 4.0, xr + 0.9, y0 + 4.0)
    cuts(cell, "via1", xr + 0.6, y0 - 4.0, xr + 0.9, y0 + 4.0, margin_x=0.055)
    box(cell, "met2", xr + 0.6, y0 - 4.0, xr + 0.9, y0 + 4.0)
    cuts(cell, "via2", xr + 0.6, y0 - 4.0, xr + 0.9, y0 + 4.0, margin_x=0.05)
    box(cell, "met3", xr + 0.55, y0 - 4.0, xb - 8.6, y0 + 4.0)
    box(cell, "met3", xb - 10.4, array_top - 0.2, xb + 8.93, yb - 8.0)

    # tail straps over the bypass array
    capm_left = {column_left: column_left - BYPASS_W / 2 + 0.73,
                 column_right: column_right - BYPASS_W / 2 - 0.73}
    strap_x1 = capm_left[column_left] + 0.5
    strap_x2 = capm_left[column_right] + BYPASS_W - 0.5
    for row in (row_bottom, row_top):
        box(cell, "met5", strap_x1, row - 2.0, strap_x2, row + 2.0)
        for column in (column_left, column_right):
            x1 = capm_left[column] + 0.195
            cuts(cell, "via4", max(x1, strap_x1), row - 2.0, min(x1 + BYPASS_W - 0.39, strap_x2),
                 row + 2.0)
    box(cell, "met5", xn + 0.2, row_bottom - 2.0, xn + 2.0, y0 - 6.05)

    # ports
    middle = (xp + xn) / 2
    label(cell, "met3", middle, y0 + 3.0, "tank_n")
    label(cell, "met3", middle, y0 - 3.0, "tank_p")
    label(cell, "met3", xp, y0 + 6.95, "vdd")
    label(cell, "met5", xn + 1.1, y0 - 6.95, "tail")
    label(cell, "met4", xb, yb, "vbn")
    label(cell, "met3", array_right / 2, array_top / 2, "vss")
    return cell


# VARACTOR

# Gate contacts go on the bottom only, so that the source and drain strips
# can be joined over the top. Each guard ring gets metal on its outer side
# for the vss spine.
DEVICES.update({
    "varactor_nfet1": ("nfet_01v8", {"w": 4.47, "l": 1, "nf": 16, "topc": 0, "viagl": 100}),
    "varactor_nfet2": ("nfet_01v8", {"w": 3.99, "l": 1, "nf": 16, "topc": 0, "viagl": 100}),
    "varactor_mim1": ("cap_mim_m3_1", {"w": 7.29, "l": 7.29}),
    "varactor_mim2": ("cap_mim_m3_1", {"w": 6.88, "l": 6.88}),
    "varactor_res1": ("res_high_po_0p35", {"l": 21.4, "viagt": 100}),
    "varactor_res2": ("res_high_po_0p35", {"l": 24, "viagt": 100}),
})

PITCH = 9.0                 # slice rows, from MIM plate and implant spacing
RES_ABOVE_NFET = 4.45       # resistor centre over nfet centre
AXIS_STRAP = 2.0            # half width of the vtune strap
AXIS_CLEARANCE = 2.6        # longest resistor's inner end from the axis
MIM_GAP = 0.5
BAR = 0.6                   # x-node bar height
GATE_BAR = 1.2              # gate bar depth from the top of the poly contacts
SPINE = 0.6
VIA_PAD = 0.6

SLICES = [
    (1, "varactor_nfet1", "varactor_mim1", "varactor_res1"),
    (2, "varactor_nfet2", "varactor_mim2", "varactor_res2"),
    (3, "varactor_nfet2", "varactor_mim2", "varactor_res2"),
]


def draw_slice(top, side, outer, yc, nfet, mim, res):
    # Each half is drawn in u, the distance from the axis, with x = side * u.
    # The tank_p half lies at negative x and keeps its devices unmirrored.
    mirror = side > 0

    def hbox(layer, u1, y1, u2, y2):
        box(top, layer, side * u1, y1, side * u2, y2)

    # nfet against the outer edge
    nfet_u = outer + nfet.dbbox().left
    place(top, nfet, side * nfet_u, yc, mirror=mirror)

    # MIM beyond it, bottom-plate contact facing the nfet
    plate = shapes_of(mim, "met3")[0]
    top_plate = shapes_of(mim, "met4")[0]
    mim_u = outer + MIM_GAP + plate.right
    place(top, mim, side * mim_u, yc, mirror=mirror)

    # resistor over the nfet, x end outwards
    res_u = outer - res.dbbox().top
    res_y = yc + RES_ABOVE_NFET
    place(top, res, side * res_u, res_y, mirror=mirror, rotate=90)

    # x-node bar over the source and drain strips
    diff = shapes_of(nfet, "diff")[0]
    met1 = shapes_of(nfet, "met1")
    strips = [b for b in met1 if b.height() > 1 and diff.left <= b.left and b.right <= diff.right]
    ring = [b for b in met1 if b.right < diff.left][0]
    pads = [b for b in met1 if b.height() < 0.5]
    bar_y1 = yc + max(b.top for b in strips)
    bar_y2 = bar_y1 + BAR
    strip_outer = nfet_u - min(b.left for b in strips)
    hbox("met1", nfet_u - max(b.right for b in strips), bar_y1, strip_outer, bar_y2)

    # x node up to the MIM bottom plate
    via_u = strip_outer - VIA_PAD / 2
    via_stack(top, side * via_u, (bar_y1 + bar_y2) / 2, "met1", "met3", VIA_PAD, VIA_PAD)
    hbox("met3", via_u - VIA_PAD / 2, bar_y1, outer + MIM_GAP + 0.1, bar_y2)

    # x end of the resistor down to the bar
    heads = [b for b in shapes_of(res, "met1") if b.height() > 1]
    outer_head = max(heads, key=lambda b: b.top)
    inner_head = min(heads, key=lambda b: b.bottom)
    drop_u = res_u + outer_head.center().y
    hbox("met1", drop_u - 0.25, bar_y1, drop_u + 0.25, res_y + outer_head.right)

    # vvar end up to met2 and across the axis
    head_u = res_u + inner_head.bottom
    hbox("met1", head_u, res_y - 0.3, res_u + inner_head.top, res_y + 0.3)
    via_u = head_u + 0.4
    half = CUTS["via1"][0] / 2
    hbox("via1", via_u - half, res_y - half, via_u + half, res_y + half)
    hbox("met2", 0, res_y - 0.3, via_u + 0.3, res_y + 0.3)

    # gate contacts joined along the bottom and run in to the vtune strap
    pad_top = yc + max(b.top for b in pads)
    gate_bottom = pad_top - GATE_BAR
    hbox("met1", 0, pad_top, nfet_u - min(b.left for b in pads), gate_bottom)

    return {
        "spine_u": nfet_u - ring.right,
        "strap_u": (mim_u - top_plate.right, mim_u - top_plate.left),
        "strap_y": (yc + plate.bottom, yc + plate.top),
        "gate_bottom": gate_bottom,
        "bottom": yc + nfet.dbbox().bottom,
        "top": yc + nfet.dbbox().top,
        "res_top": res_y + res.dbbox().right,
        "vvar_y": res_y,
    }


def varactor(layout, devices):
    top = layout.create_cell("varactor")
    outer = AXIS_CLEARANCE + max(devices[name].dbbox().height() for _, _, _, name in SLICES)
    for side in (-1, 1):
        rows = [draw_slice(top, side, outer, PITCH * (1 - index), devices[nfet], devices[mim], devices[res])
                for index, (_, nfet, mim, res) in enumerate(SLICES)]
        vss_y = rows[0]["res_top"] + 0.4

        # vss spine over the outer tap contacts of every ring
        spine_u = rows[0]["spine_u"]
        box(top, "met1", side * spine_u, rows[-1]["bottom"], side * (spine_u + SPINE), vss_y + SPINE)

        # tank strap over the MIM top plates
        strap_u1 = min(row["strap_u"][0] for row in rows)
        strap_u2 = max(row["strap_u"][1] for row in rows)
        box(top, "met4", side * strap_u1, rows[-1]["strap_y"][0], side * strap_u2, rows[0]["strap_y"][1])

    # vtune strap down the axis
    box(top, "met1", -AXIS_STRAP, rows[-1]["gate_bottom"], AXIS_STRAP, rows[0]["top"])

    # vss bar joining both spines
    box(top, "met1", -spine_u - SPINE, vss_y, spine_u + SPINE, vss_y + SPINE)

    # ports
    strap_middle = (strap_u1 + strap_u2) / 2
    label(top, "met4", -strap_middle, 0, "tank_p")
    label(top, "met4", strap_middle, 0, "tank_n")
    label(top, "met1", 0, 0, "vtune")
    for (number, _, _, _), row in zip(SLICES, rows):
        label(top, "met2", 0, row["vvar_y"], f"vvar{number}")
    label(top, "met1", 0, vss_y + SPINE / 2, "vss")
    return top


# BANK

XCFIX_SIDE = 17.87  # w and l of xcfix
UNIT_MIM_SIDE = 6.5  # w and l of every unit MIM
XCON_SIDE = [5, 7, 10, 14]  # w and l of xcon0 to xcon3
XBIAS_N_W = [0.5, 1, 2, 4]  # w of xbias0n to xbias3n
XBIAS_P_FINGERS = [(2, 1), (4, 1), (4, 2), (4, 4)]  # finger w and nf of xbias0p to xbias3p
# Eight segments of 6.66 um extract as l = 50.03. Magic rounds a segment whose half is off its grid.
SNAKE_SEGMENT = 6.66

DEVICES.update({
    "nfet_01v8_w5_nf8": ("nfet_01v8", {"w": 5, "l": 0.15, "nf": 8}),
    "nfet_01v8_w2_nf2": ("nfet_01v8", {"w": 2, "l": 0.15, "nf": 2}),
    "nfet_01v8_w0p84": ("nfet_01v8", {"w": 0.84, "l": 0.15, "nf": 1, "topc": 1, "botc": 0}),
    "pfet_01v8_w4_nf2": ("pfet_01v8", {"w": 4, "l": 0.15, "nf": 2}),
    "pfet_01v8_w1": ("pfet_01v8", {"w": 1, "l": 0.15, "nf": 1, "topc": 0, "botc": 1}),
    "res_high_po_0p35_snake": ("res_high_po_0p35", {"l": SNAKE_SEGMENT, "nx": 8, "snake": 1, "guard": 0}),
    "cap_mim_m3_1_unit": ("cap_mim_m3_1", {"w": UNIT_MIM_SIDE, "l": UNIT_MIM_SIDE}),
    "cap_mim_m3_1_fixed": ("cap_mim_m3_1", {"w": XCFIX_SIDE, "l": XCFIX_SIDE}),
})
DEVICES.update({f"cap_mim_m3_1_on{bit}": ("cap_mim_m3_1", {"w": side, "l": side})
                for bit, side in enumerate(XCON_SIDE)})
DEVICES.update({f"nfet_01v8_bias{bit}": ("nfet_01v8", {"w": w, "l": 0.15, "nf": 1, "topc": 1, "botc": 0})
                for bit, w in enumerate(XBIAS_N_W)})
DEVICES.update({f"pfet_01v8_lvt_bias{bit}": ("pfet_01v8_lvt", {"w": w, "l": 0.35, "nf": nf, "topc": 0, "botc": 1})
                for bit, (w, nf) in enumerate(XBIAS_P_FINGERS)})

UNIT_WIDTH = 24.07
UNIT_HEIGHT = 12.6
MIM_X = 4.63  # Magic keeps a capm 1.34 um from the next unit's plate
SWITCH_X, SWITCH_Y = 11.885, 8.67  # the unit mirrors about SWITCH_X
SNAKE_X, SNAKE_Y = 4.305, 8.8
PLATE_VIA_X = 8.005  # switch node to bottom plate, between capm and the plate's edge
PLATE_VIA_ROWS = 12
A_BAR = (SWITCH_Y + 0.5, SWITCH_Y + 2.2)  # met2 over the drain stripes
B_BAR = (SWITCH_Y - 2.2, SWITCH_Y - 0.5)  # met2 over the source stripes
STRAP_WIDTH = 3.2

# Row bus from the bottom of each unit
BUS = ["bias3", "bias2", "bias1", "bias0", "on3", "on2", "on1", "on0", "vss"]
BUS_Y = {net: 0.75 + 0.5 * index for index, net in enumerate(BUS)}
BUS_HALF = 0.15

# Bits 3, 2 and 1 share the centroid, and bit 0 and the dummy take the central diagonal
ARRAY = [  # rows from the bottom
    [3, 2, 3, 3],
    [3, 0, 1, 2],
    [2, 1, "d", 3],
    [3, 3, 2, 3],
]

TRUNK_X = {net: -1.2 - 0.8 * index for index, net in enumerate(
    ["vss", "on0", "on1", "on2", "on3", "bias0", "bias1", "bias2", "bias3"])}
DRIVER_X, DRIVER_Y, DRIVER_PITCH = -23.5, -0.75, 13.05
VOFF_X, VDD_X, EN_X = DRIVER_X - 0.9, DRIVER_X - 1.7, DRIVER_X - 2.5
XCON_RIGHT = EN_X - 1.85  # Magic keeps unrelated met3 1.34 um from a capm


def track(cell, layer, y, x1, x2, half=0.2):
    box(cell, layer, x1, y - half, x2, y + half)


def riser(cell, layer, x, y1, y2, half=0.145):
    box(cell, layer, x - half, y1, x + half, y2)


def mos_pins(device_cell, trans):
    # placed source and drain stripes from left to right, gate pads and guard ring
    metal = shapes_of(device_cell, "met1", trans)
    stripes = sorted((b for b in metal if b.height() > b.width()), key=lambda b: b.center().x)
    gates = sorted((b for b in metal if b.height() <= b.width()), key=lambda b: b.center().x)
    ring = shapes_of(device_cell, "li", trans)[0]
    return stripes, gates, ring


def unit_names():
    names, count = {}, {}
    for row, bits in enumerate(ARRAY):
        for column, bit in enumerate(bits):
            if bit == "d":
                names[row, column] = ("d", bit)
                continue
            count[bit] = count.get(bit, 0) + 1
            names[row, column] = (f"{bit}_{count[bit]}", bit)
    return names


def draw_unit(top, devices, x0, y0, bit):
    # Switch between two MIMs with a snake under each MIM. Returns the plate via sites for a and b.
    switch = devices["nfet_01v8_w5_nf8"]
    mim = devices["cap_mim_m3_1_unit"]
    snake = devices["res_high_po_0p35_snake"]
    dummy = bit == "d"
    on_line = y0 + BUS_Y["vss" if dummy else f"on{bit}"]
    vss_line = y0 + BUS_Y["vss"]

    def mirrored(x):
        return 2 * (x0 + SWITCH_X) - x

    # devices
    trans = place(top, switch, x0 + SWITCH_X, y0 + SWITCH_Y)
    stripes, gates, ring = mos_pins(switch, trans)
    mims = [place(top, mim, x0 + MIM_X, y0 + SWITCH_Y),
            place(top, mim, mirrored(x0 + MIM_X), y0 + SWITCH_Y, mirror=True)]
    snakes = [] if dummy else [place(top, snake, x0 + SNAKE_X, y0 + SNAKE_Y),
                               place(top, snake, mirrored(x0 + SNAKE_X), y0 + SNAKE_Y, mirror=True)]

    # gate fingers joined in poly below the channel, their contacts in met1
    lower = [pad for pad in gates if pad.center().y < trans.disp.y]
    upper = [pad for pad in gates if pad.center().y > trans.disp.y]
    fingers = shapes_of(switch, "poly", trans)
    pad_low, pad_high = min(pad.bottom for pad in lower), max(pad.top for pad in lower)
    box(top, "poly", min(f.left for f in fingers), pad_low - 0.05, max(f.right for f in fingers), pad_high + 0.03)
    box(top, "met1", lower[0].left, pad_low, lower[-1].right, pad_high)
    box(top, "met1", upper[0].left, upper[0].bottom, upper[-1].right, upper[0].top)
    riser(top, "met1", x0 + SWITCH_X, on_line - 0.16, pad_high, half=0.15)
    via_stack(top, x0 + SWITCH_X, on_line, "met1", "met2")

    # drains to a, sources to b
    drains, sources = stripes[1::2], stripes[0::2]
    for stripe, (low, high) in [(s, A_BAR) for s in drains] + [(s, B_BAR) for s in sources]:
        x = stripe.center().x
        box(top, "met1", x - 0.13, y0 + low, x + 0.13, y0 + high)
        via_stack(top, x, y0 + (low + high) / 2, "met1", "met2", rows=5)
    a_x = x0 + SNAKE_X + max(end.center().x for end in shapes_of(snake, "li"))  # inner snake end
    b_x = mirrored(a_x)
    box(top, "met2", a_x - 0.2, y0 + A_BAR[0], drains[-1].center().x + 0.16, y0 + A_BAR[1])
    box(top, "met2", sources[0].center().x - 0.16, y0 + B_BAR[0], b_x + 0.2, y0 + B_BAR[1])
    plates = ((x0 + PLATE_VIA_X, y0 + SWITCH_Y), (mirrored(x0 + PLATE_VIA_X), y0 + SWITCH_Y))

    # guard ring to the vss line at both lower corners
    for x in (ring.left + 0.3, ring.right - 0.3):
        via_stack(top, x, ring.bottom + 0.085, "li", "met1")
        riser(top, "met1", x, vss_line - 0.16, ring.bottom + 0.23, half=0.15)
        via_stack(top, x, vss_line, "met1", "met2")

    if dummy:
        # switch nodes and top plates on vss
        for x, bar in ((a_x, A_BAR), (b_x, B_BAR)):
            riser(top, "met1", x, vss_line - 0.16, y0 + bar[1], half=0.175)
            via_stack(top, x, vss_line, "met1", "met2")
            via_stack(top, x, y0 + sum(bar) / 2, "met1", "met2", rows=5)
        for trans_mim in mims:
            plate, strip = shapes_of(mim, "met4", trans_mim)
            left, right = sorted([plate, strip], key=lambda b: b.center().x)
            box(top, "met4", left.right - 0.3, plate.center().y - 1, right.left + 0.3, plate.center().y + 1)
        return plates

    # inner snake ends to the switch node, outer ones to the bias line
    bias_line = y0 + BUS_Y[f"bias{bit}"]
    for trans_snake, inner_x, bar in zip(snakes, (a_x, b_x), (A_BAR, B_BAR)):
        for end in shapes_of(snake, "li", trans_snake):
            x = end.center().x
            via_stack(top, x, end.center().y, "li", "met1", rows=5)
            if abs(x - inner_x) < 0.01:
                box(top, "met1", end.left, end.bottom, end.right, y0 + bar[1])
                via_stack(top, x, y0 + sum(bar) / 2, "met1", "met2", rows=5)
            else:
                box(top, "met1", end.left, bias_line - 0.2, end.right, end.top)
                via_stack(top, x, bias_line, "met1", "met2")

    # top plates up to the tank straps
    for trans_mim in mims:
        capm = shapes_of(mim, "capm", trans_mim)[0]
        via_stack(top, capm.center().x, capm.center().y, "met4", "met5", columns=2, rows=3)
    return plates


def draw_driver(top, devices, x0, y0, bit):
    # NAND of band and bank_en, the switch driver and the bias inverter from voff, in four columns
    nfets = ["nfet_01v8_w0p84", "nfet_01v8_w0p84", "nfet_01v8_w2_nf2", f"nfet_01v8_bias{bit}"]
    pfets = ["pfet_01v8_w1", "pfet_01v8_w1", "pfet_01v8_w4_nf2", f"pfet_01v8_lvt_bias{bit}"]

    # The bias pair grows to the right of a fixed well edge, 1.27 um from the driver's vdd well.
    # Its nfet sits lower than the others, so that the 4 um nfet of bit 3 clears the pfet's well.
    bias_well = 11.045
    columns = [1.4, 4.8, 8.45, bias_well - devices[pfets[3]].dbbox().left]
    n_rows, p_row = [2.6, 2.6, 2.6, 1.8], 8.0
    y_vss, y_m1, y_m2, y_vdd, y_voff = 0.45, 5.1, 6.0, 11.6, 12.3
    x_bkb, x_on, x_bias, x_edge = 6.5, 10.4, 13.8, 14.8
    on, bias = f"on{bit}", f"bias{bit}"

    # NAND pair (bank_en, band), driver, bias inverter
    n_pins, p_pins, places = [], [], []
    for index, (x, n_row, n_name, p_name) in enumerate(zip(columns, n_rows, nfets, pfets)):
        trans_n = place(top, devices[n_name], x0 + x, y0 + n_row)
        # mirrored so that its lower gate contact sits under the nfet's upper one
        trans_p = place(top, devices[p_name], x0 + x, y0 + p_row, mirror=index == 2)
        n_pins.append(mos_pins(devices[n_name], trans_n))
        p_pins.append(mos_pins(devices[p_name], trans_p))
        places.append((trans_n, trans_p))

    # both fingers of the driver pair joined in poly next to the contact in use
    for name, trans, (_, gates, _), upper in ((nfets[2], places[2][0], n_pins[2], True),
                                               (pfets[2], places[2][1], p_pins[2], False)):
        fingers = shapes_of(devices[name], "poly", trans)
        ends = sorted(f.top if upper else f.bottom for f in fingers)
        low, high = (ends[0] - 0.03, ends[1]) if upper else (ends[0], ends[1] + 0.03)
        box(top, "poly", min(f.left for f in fingers), low, max(f.right for f in fingers), high)
        # the contact left over is too small alone in met1
        spare = min(gates, key=lambda b: b.bottom) if upper else max(gates, key=lambda b: b.top)
        if upper:
            box(top, "met1", spare.left, spare.bottom - 0.1, spare.right, spare.top)
        else:
            box(top, "met1", spare.left, spare.bottom, spare.right, spare.top + 0.1)

    # gate contacts of the bias pfet joined
    gates = p_pins[3][1]
    box(top, "met1", gates[0].left, gates[0].bottom, gates[-1].right, gates[0].top)

    # sources on the supply tied to their own ring in li
    for stripes, _, ring in n_pins[0:1] + n_pins[2:] + p_pins:
        for stripe in (stripes[0], stripes[-1]) if len(stripes) > 2 else (stripes[0],):
            y = stripe.center().y
            x_ring = ring.left if stripe is stripes[0] else ring.right
            box(top, "li", x_ring, y - 0.1, stripe.center().x, y + 0.1)
        # inner sources up to the top of the ring, away from the gate contacts
        for stripe in stripes[2:-1:2]:
            x = stripe.center().x
            box(top, "li", x - 0.085, stripe.center().y, x + 0.085, ring.top)

    # rings to their rails
    rails = [y_vss] * 4 + [y_vdd] * 3 + [y_voff]
    for (_, _, ring), rail in zip(n_pins + p_pins, rails):
        x, middle = ring.left + 0.085, ring.center().y
        via_stack(top, x, middle - 0.18, "li", "met1")
        via_stack(top, x, middle + 0.18, "li", "met1")
        riser(top, "met1", x, min(middle - 0.325, y0 + rail - 0.16), max(middle + 0.325, y0 + rail + 0.16))
        via_stack(top, x, y0 + rail, "met1", "met2")

    # drains out on met2, with the NAND's middle node and band_b leaving its inner pfet at two heights
    def drain(stripe, to_x=None, offset=0.0):
        x, y = stripe.center().x, stripe.center().y + offset
        via_stack(top, x, y, "met1", "met2")
        if to_x is not None:
            box(top, "met2", x - 0.16, y - 0.16, to_x, y + 0.16)
        return y

    n_stripes = [pins[0] for pins in n_pins]  # stripe 1 is the drain
    p_stripes = [pins[0] for pins in p_pins]
    drain(n_stripes[0][1], n_stripes[1][0].center().x + 0.16, -0.25)
    drain(n_stripes[1][0], offset=-0.25)
    drain(p_stripes[1][1])
    bias_drains = [drain(stripe, x0 + x_bias + 0.25) for stripe in p_stripes[3][1::2]]
    links = {x_bkb: [drain(n_stripes[1][1], x0 + x_bkb + 0.25, 0.25), drain(p_stripes[0][1], x0 + x_bkb + 0.25)],
             x_on: [drain(n_stripes[2][1], x0 + x_on + 0.25), drain(p_stripes[2][1], x0 + x_on + 0.25)],
             x_bias: [drain(n_stripes[3][1], x0 + x_bias + 0.25), bias_drains[0]]}

    # gate links between the rows
    for (_, n_gates, _), (_, p_gates, _) in zip(n_pins, p_pins):
        upper = max(n_gates, key=lambda b: b.top)
        lower = min(p_gates, key=lambda b: b.bottom)
        riser(top, "met1", upper.center().x, upper.bottom, lower.top)
    gate_x = [max(pins[1], key=lambda b: b.top).center().x for pins in n_pins]
    for x, y in zip(gate_x, (y_m1, y_m2, y_m1, y_m1)):
        via_stack(top, x, y0 + y, "met1", "met2")

    # tracks between the rows
    track(top, "met2", y0 + y_m1, EN_X - 0.25, gate_x[0] + 0.16)
    track(top, "met2", y0 + y_m2, EN_X - 1.1, gate_x[1] + 0.16)
    track(top, "met2", y0 + y_m1, x0 + x_bkb - 0.25, gate_x[2] + 0.16)
    track(top, "met2", y0 + y_m1, x0 + x_on - 0.25, x0 + x_edge + 0.25)
    track(top, "met2", y0 + y_m2, x0 + x_bias - 0.25, x0 + x_edge + 0.25)
    label(top, "met2", EN_X - 0.9, y0 + y_m2, f"band{bit}")

    # links across the rows on met3
    for x, ys in links.items():
        middle = y_m2 if x == x_bias else y_m1
        ys = ys + [y0 + middle]
        box(top, "met3", x0 + x - 0.25, min(ys) - 0.25, x0 + x + 0.25, max(ys) + 0.25)
        for y in ys:
            via_stack(top, x0 + x, y, "met2", "met3")

    # onK MIM at the left, its bottom plate strip turned down to the vss rail
    mim = devices[f"cap_mim_m3_1_on{bit}"]
    turned = db.DCplxTrans(1, 270, False, 0, 0)
    plate = shapes_of(mim, "met3", turned)[0]
    trans = place(top, mim, XCON_RIGHT - plate.right, y0 + y_vss - 0.4 - plate.bottom, rotate=270)
    top_plate, strip = shapes_of(mim, "met4", trans)
    via_stack(top, x0 + x_on, y0 + y_m1, "met3", "met4")
    track(top, "met4", y0 + y_m1, top_plate.right - 0.5, x0 + x_on + 0.25)
    via_stack(top, strip.center().x, y0 + y_vss, "met2", "met3", columns=3)

    # rails
    track(top, "met2", y0 + y_vss, strip.center().x - 0.5, x0 + x_edge + 0.25)
    track(top, "met2", y0 + y_vdd, VDD_X - 0.25, p_pins[2][2].left + 0.3)
    track(top, "met2", y0 + y_voff, VOFF_X - 0.25, p_pins[3][2].left + 0.3)
    via_stack(top, VOFF_X, y0 + y_voff, "met2", "met3")
    via_stack(top, VDD_X, y0 + y_vdd, "met2", "met3")
    via_stack(top, EN_X, y0 + y_m1, "met2", "met3")

    # vss and outputs to the trunk on met4, which crosses the trunk and the row buses freely
    for y, net in ((y_vss, "vss"), (y_m1, on), (y_m2, bias)):
        via_stack(top, x0 + x_edge, y0 + y, "met2", "met4")
        track(top, "met4", y0 + y, x0 + x_edge - 0.25, TRUNK_X[net] + 0.25)
        via_stack(top, TRUNK_X[net], y0 + y, "met3", "met4")


def bank(layout, devices):
    top = layout.create_cell("bank")
    plates = {}
    for (row, column), (name, bit) in unit_names().items():
        plates[name] = draw_unit(top, devices, column * UNIT_WIDTH, row * UNIT_HEIGHT, bit)

    # Units of one bit are interchangeable, so their switch nodes carry labels that keep the schematic's
    # names through extraction for the bank stress probes
    for name, (plate_p, plate_n) in plates.items():
        if name != "d":
            label(top, "met2", *plate_p, f"a{name}")
            label(top, "met2", *plate_n, f"b{name}")

    # switch nodes to unit bottom plates, one call for each plate
    via_stack(top, *plates["3_1"][0], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["3_1"][1], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["2_1"][0], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["2_1"][1], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["3_2"][0], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["3_2"][1], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["3_3"][0], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["3_3"][1], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["3_4"][0], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["3_4"][1], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["0_1"][0], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["0_1"][1], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["1_1"][0], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["1_1"][1], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["2_2"][0], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["2_2"][1], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["2_3"][0], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["2_3"][1], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["1_2"][0], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["1_2"][1], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["d"][0], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["d"][1], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["3_5"][0], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["3_5"][1], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["3_6"][0], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["3_6"][1], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["2_4"][0], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["2_4"][1], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["3_7"][0], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["3_7"][1], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["3_8"][0], "met2", "met3", rows=PLATE_VIA_ROWS)
    via_stack(top, *plates["3_8"][1], "met2", "met3", rows=PLATE_VIA_ROWS)

    # row buses into the trunk
    width = 4 * UNIT_WIDTH
    for row in range(4):
        for net, y in BUS_Y.items():
            track(top, "met2", row * UNIT_HEIGHT + y, TRUNK_X[net] - 0.25, width, half=BUS_HALF)
            via_stack(top, TRUNK_X[net], row * UNIT_HEIGHT + y, "met2", "met3")

    # drivers and the lines they share
    for bit in range(4):
        draw_driver(top, devices, DRIVER_X, DRIVER_Y + bit * DRIVER_PITCH, bit)
    trunk_low, trunk_high = DRIVER_Y, 3 * DRIVER_PITCH + DRIVER_Y + 6.3
    for x in TRUNK_X.values():
        box(top, "met3", x - 0.25, min(trunk_low, BUS_Y["bias3"] - 0.25), x + 0.25, trunk_high)
    for x in (VOFF_X, VDD_X, EN_X):
        box(top, "met3", x - 0.25, DRIVER_Y + 4.8, x + 0.25, 3 * DRIVER_PITCH + DRIVER_Y + 12.6)
    label(top, "met3", VOFF_X, DRIVER_Y + 5.0, "voff")
    label(top, "met3", VDD_X, DRIVER_Y + 5.0, "vdd")
    label(top, "met3", EN_X, DRIVER_Y + 5.0, "bank_en")
    label(top, "met3", TRUNK_X["vss"], 0.0, "vss")

    # fixed MIM at the right, its bottom plate strip turned down to tank_n and a met4 tab up to tank_p
    # Via4 stays off the capm, because Magic splits via4 stacked on its contacts into slivers at some sizes.
    fixed = devices["cap_mim_m3_1_fixed"]
    turned = db.DCplxTrans(1, 270, False, 0, 0)
    plate = shapes_of(fixed, "met3", turned)[0]
    top_plate, strip = shapes_of(fixed, "met4", turned)
    top_bar = (4 * UNIT_HEIGHT + 0.8, 4 * UNIT_HEIGHT + 3.8)
    bottom_bar = (-3.8, -0.8)
    fixed_x = snap(width + 1.3 + plate.width() / 2)
    via_p, via_n = plate.top + 0.9, strip.bottom - 1.3
    fixed_y = snap((top_bar[0] + bottom_bar[1] - via_p - via_n) / 2)  # as much wire to each bar
    place(top, fixed, fixed_x, fixed_y, rotate=270)
    via_p, via_n = via_p + fixed_y, via_n + fixed_y
    box(top, "met4", fixed_x - 3.0, top_plate.top + fixed_y - 0.5, fixed_x + 3.0, via_p + 0.9)
    box(top, "met4", strip.left + fixed_x, via_n - 0.6, strip.right + fixed_x, strip.top + fixed_y)
    for y, low, high in ((via_p, via_p - 0.71, top_bar[1]), (via_n, bottom_bar[0], via_n + 0.71)):
        via_stack(top, fixed_x, y, "met4", "met5", columns=4)
        box(top, "met5", fixed_x - 3.2, low, fixed_x + 3.2, high)

    # tank straps, as long on both sides
    capm_x = shapes_of(devices["cap_mim_m3_1_unit"], "capm")[0].center().x
    strap_length = 3 * UNIT_HEIGHT + SWITCH_Y + 2.41 - bottom_bar[1]
    for column in range(4):
        x_p = column * UNIT_WIDTH + MIM_X + capm_x
        x_n = 2 * (column * UNIT_WIDTH + SWITCH_X) - x_p
        box(top, "met5", x_p - STRAP_WIDTH / 2, top_bar[0] - strap_length, x_p + STRAP_WIDTH / 2, top_bar[1])
        box(top, "met5", x_n - STRAP_WIDTH / 2, bottom_bar[0], x_n + STRAP_WIDTH / 2, bottom_bar[1] + strap_length)
    left, right = MIM_X + capm_x - STRAP_WIDTH / 2, fixed_x + 3.2
    box(top, "met5", left, top_bar[0], right, top_bar[1])
    box(top, "met5", left, bottom_bar[0], right, bottom_bar[1])
    label(top, "met5", left + 1.0, sum(top_bar) / 2, "tank_p")
    label(top, "met5", left + 1.0, sum(bottom_bar) / 2, "tank_n")
    return top


# MAIN

def main(out):
    folder = os.path.join(out, "devices")
    generate(folder)
    layout = db.Layout()
    layout.dbu = 0.001
    devices = load_devices(layout, folder)

    for draw in (gm_cell, varactor, bank):
        top = draw(layout, devices)
        options = db.SaveLayoutOptions()
        options.select_cell(top.cell_index())
        layout.write(os.path.join(out, top.name + ".gds"), options)
        size = top.dbbox()
        print(f"{top.name}: {size.width():.2f} x {size.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
