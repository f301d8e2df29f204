import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

# LAYERS

LAYERS = {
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
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# Metal below: cut, size, spacing, enclosures below and above, least pads below and above
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.0, 0.06, 0.17, 0.29),
    "met1": ("via1", 0.15, 0.17, 0.085, 0.085, 0.32, 0.32),
    "met2": ("via2", 0.2, 0.2, 0.085, 0.085, 0.37, 0.5),
    "met3": ("via3", 0.2, 0.2, 0.09, 0.09, 0.5, 0.5),
    "met4": ("via4", 0.8, 0.8, 0.19, 0.31, 1.18, 2.0),
}
DROPPED = [(235, 4)]  # Magic's cell boundary

# DEVICES

XCFIX_SIDE = 20.2  # w and l of xcfix
XCON_SIDE = [5, 7, 10, 14]  # w and l of xcon0 to xcon3
# 8 segments of 6.66 um extract as l = 50.03; Magic rounds a segment whose half is off its grid
SNAKE_SEGMENT = 6.66

DEVICES = {
    "nfet_01v8_w5_nf8": ("nfet_01v8", {"w": 5, "l": 0.15, "nf": 8}),
    "nfet_01v8_w2_nf2": ("nfet_01v8", {"w": 2, "l": 0.15, "nf": 2}),
    "nfet_01v8_w0p84": ("nfet_01v8", {"w": 0.84, "l": 0.15, "nf": 1, "topc": 1, "botc": 0}),
    "nfet_01v8_w0p42": ("nfet_01v8", {"w": 0.42, "l": 0.15, "nf": 1, "topc": 1, "botc": 0}),
    "pfet_01v8_w4_nf2": ("pfet_01v8", {"w": 4, "l": 0.15, "nf": 2}),
    "pfet_01v8_w1": ("pfet_01v8", {"w": 1, "l": 0.15, "nf": 1, "topc": 0, "botc": 1}),
    "pfet_01v8_lvt_w1_l0p35": ("pfet_01v8_lvt", {"w": 1, "l": 0.35, "nf": 1, "topc": 0, "botc": 1}),
    "res_high_po_0p35_snake": ("res_high_po_0p35", {"l": SNAKE_SEGMENT, "nx": 8, "snake": 1, "guard": 0}),
    "cap_mim_m3_1_unit": ("cap_mim_m3_1", {"w": 6.35, "l": 6.35}),
    "cap_mim_m3_1_fixed": ("cap_mim_m3_1", {"w": XCFIX_SIDE, "l": XCFIX_SIDE}),
}
DEVICES.update({f"cap_mim_m3_1_on{bit}": ("cap_mim_m3_1", {"w": side, "l": side}) for bit, side in enumerate(XCON_SIDE)})


def generate(folder):
    """Draw every device with the kit's Magic procedures, one GDS file each."""
    folder.mkdir(parents=True, exist_ok=True)
    script = []
    for name, (device, values) in DEVICES.items():
        # Magic would load an old .mag of the same name and draw over it
        for suffix in (".mag", ".gds"):
            (folder / (name + suffix)).unlink(missing_ok=True)
        pairs = " ".join(f"{key} {value}" for key, value in values.items())
        script += [
            f"load {name}",
            f"set p [sky130::sky130_fd_pr__{device}_defaults]",
            f"foreach {{key value}} {{{pairs}}} {{ dict set p $key $value }}",
            f"sky130::sky130_fd_pr__{device}_draw $p",
            f"save {name}",
            f"gds write {name}.gds",
        ]
    script.append("quit -noprompt")
    (folder / "devices.tcl").write_text("\n".join(script) + "\n")
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with open(folder / "devices.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "devices.tcl"],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
    missing = [name for name in DEVICES if not (folder / f"{name}.gds").exists()]
    if missing:
        sys.exit(f"Magic wrote no GDS for {', '.join(missing)}; see {folder / 'devices.log'}")


def load_devices(layout, folder):
    cells = {}
    for name in DEVICES:
        source = db.Layout()
        source.read(str(folder / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        for number, purpose in DROPPED:
            index = layout.find_layer(number, purpose)
            if index is not None:
                cell.clear(index)
        cells[name] = cell
    return cells


def place(cell, device_cell, x, y, mirror=False, rotate=0):
    """Place device_cell at (x, y); mirror flips it left to right before the rotation."""
    trans = db.DCplxTrans(1, rotate, False, snap(x), snap(y))
    if mirror:
        trans = trans * db.DCplxTrans(db.DTrans.M90)
    cell.insert(db.DCellInstArray(device_cell.cell_index(), trans))
    return trans


def shapes_of(device_cell, layer, trans=db.DCplxTrans()):
    layout = device_cell.layout()
    region = db.Region(device_cell.begin_shapes_rec(layout.find_layer(*LAYERS[layer]))).merged()
    return [trans * polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def mos_pins(device_cell, trans):
    """Placed source and drain stripes from left to right, gate pads and guard ring."""
    metal = shapes_of(device_cell, "met1", trans)
    stripes = sorted((b for b in metal if b.height() > b.width()), key=lambda b: b.center().x)
    gates = sorted((b for b in metal if b.height() <= b.width()), key=lambda b: b.center().x)
    ring = max(shapes_of(device_cell, "li", trans), key=lambda b: b.area())
    return stripes, gates, ring


# WIRING

def snap(value):
    return round(value * 200) / 200


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def via_stack(cell, x, y, bottom, top, columns=1, rows=1):
    """Cut arrays centred on (x, y) from metal bottom up to metal top, with a pad on each metal."""
    first, last = METALS.index(bottom), METALS.index(top)
    for lower, upper in zip(METALS[first:last], METALS[first + 1:last + 1]):
        cut, size, space, below, above, pad_below, pad_above = CUTS[lower]
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        for column in range(columns):
            for row in range(rows):
                left = x - width / 2 + column * (size + space)
                bottom_edge = y - height / 2 + row * (size + space)
                box(cell, cut, left, bottom_edge, left + size, bottom_edge + size)
        for metal, enclosure, least in ((lower, below, pad_below), (upper, above, pad_above)):
            half_x = max(width / 2 + enclosure, least / 2)
            half_y = max(height / 2 + enclosure, least / 2)
            box(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)


def label(cell, layer, x, y, text):
    index = cell.layout().layer(*LABELS[layer])
    cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def track(cell, layer, y, x1, x2, half=0.2):
    box(cell, layer, x1, y - half, x2, y + half)


def riser(cell, layer, x, y1, y2, half=0.145):
    box(cell, layer, x - half, y1, x + half, y2)


# CELL

UNIT_WIDTH = 23.77
UNIT_HEIGHT = 12.6
MIM_X = 4.705  # Magic keeps a capm 1.34 um from the next unit's plate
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

# Bits 3, 2 and 1 share the centroid; bit 0 and the dummy take the central diagonal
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
    """Switch between two MIMs, a snake under each MIM; returns the plate via sites for a and b."""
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
    mims = [place(top, mim, x0 + MIM_X, y0 + SWITCH_Y), place(top, mim, mirrored(x0 + MIM_X), y0 + SWITCH_Y, mirror=True)]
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
            plate, strip = sorted(shapes_of(mim, "met4", trans_mim), key=lambda b: -b.area())
            left, right = sorted([plate, strip], key=lambda b: b.center().x)
            box(top, "met4", left.right - 0.3, plate.center().y - 1, right.left + 0.3, plate.center().y + 1)
        return plates

    # snake ends: inner to the switch node, outer to the bias line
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
    """NAND of band and bank_en, the switch driver and the bias inverter from voff, in four columns."""
    columns = [1.4, 4.8, 8.45, 12.2]
    n_row, p_row = 2.6, 8.0
    y_vss, y_m1, y_m2, y_vdd, y_voff = 0.45, 5.1, 6.0, 11.6, 12.3
    x_bkb, x_on, x_bias, x_edge = 6.5, 10.4, 13.8, 14.8
    on, bias = f"on{bit}", f"bias{bit}"

    # NAND pair (bank_en, band), driver, bias inverter
    nfets = ["nfet_01v8_w0p84", "nfet_01v8_w0p84", "nfet_01v8_w2_nf2", "nfet_01v8_w0p42"]
    pfets = ["pfet_01v8_w1", "pfet_01v8_w1", "pfet_01v8_w4_nf2", "pfet_01v8_lvt_w1_l0p35"]
    n_pins, p_pins, places = [], [], []
    for index, (x, n_name, p_name) in enumerate(zip(columns, nfets, pfets)):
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

    # sources on the supply tied to their own ring in li
    for stripes, _, ring in n_pins[0:1] + n_pins[2:] + p_pins:
        for stripe in (stripes[0], stripes[-1]) if len(stripes) == 3 else (stripes[0],):
            y = stripe.center().y
            x_ring = ring.left if stripe is stripes[0] else ring.right
            box(top, "li", x_ring, y - 0.1, stripe.center().x, y + 0.1)

    # rings to their rails
    rails = [y_vss] * 4 + [y_vdd] * 3 + [y_voff]
    for (_, _, ring), rail in zip(n_pins + p_pins, rails):
        x, middle = ring.left + 0.085, ring.center().y
        via_stack(top, x, middle - 0.18, "li", "met1")
        via_stack(top, x, middle + 0.18, "li", "met1")
        riser(top, "met1", x, min(middle - 0.325, y0 + rail - 0.16), max(middle + 0.325, y0 + rail + 0.16))
        via_stack(top, x, y0 + rail, "met1", "met2")

    # drains out on met2; the NAND's middle node and band_b leave its inner pfet at two heights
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
    links = {x_bkb: [drain(n_stripes[1][1], x0 + x_bkb + 0.25, 0.25), drain(p_stripes[0][1], x0 + x_bkb + 0.25)],
             x_on: [drain(n_stripes[2][1], x0 + x_on + 0.25), drain(p_stripes[2][1], x0 + x_on + 0.25)],
             x_bias: [drain(n_stripes[3][1], x0 + x_bias + 0.25), drain(p_stripes[3][1], x0 + x_bias + 0.25)]}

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
    top_plate, strip = sorted(shapes_of(mim, "met4", trans), key=lambda b: -b.area())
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


def draw_bank(layout, devices):
    top = layout.create_cell("bank")
    plates = {}
    for (row, column), (name, bit) in unit_names().items():
        plates[name] = draw_unit(top, devices, column * UNIT_WIDTH, row * UNIT_HEIGHT, bit)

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
    top_plate, strip = sorted(shapes_of(fixed, "met4", turned), key=lambda b: -b.area())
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


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    work = out / "bank_devices"
    generate(work)
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw_bank(layout, load_devices(layout, work))
    layout.write(str(out / "bank.gds"))
    size = top.dbbox()
    print(f"bank: {size.width():.2f} x {size.height():.2f} um")


if __name__ == "__main__":
    main()
