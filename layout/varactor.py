import os
import subprocess
import sys

import klayout.db as db

# LAYERS

LAYERS = {
    "diff": (65, 20),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
}
LABELS = {
    "met1": (68, 5),
    "met2": (69, 5),
    "met4": (71, 5),
}
STACK = ["met1", "met2", "met3", "met4"]
CUTS = {"met1": "via1", "met2": "via2", "met3": "via3"}
CUT_SIZE = {"via1": 0.15, "via2": 0.2, "via3": 0.2}
PAD = 0.6
GRID = 0.005

# DEVICES

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"

# Gate contacts go on the bottom only, so that the source and drain strips
# can be joined over the top. Each guard ring gets metal on its outer side
# for the vss spine.
DEVICES = {
    "varactor_nfet1": ("sky130_fd_pr__nfet_01v8", {"w": 4.47, "l": 1, "nf": 16, "topc": 0, "viagl": 100}),
    "varactor_nfet2": ("sky130_fd_pr__nfet_01v8", {"w": 3.99, "l": 1, "nf": 16, "topc": 0, "viagl": 100}),
    "varactor_mim1": ("sky130_fd_pr__cap_mim_m3_1", {"w": 7.29, "l": 7.29}),
    "varactor_mim2": ("sky130_fd_pr__cap_mim_m3_1", {"w": 6.88, "l": 6.88}),
    "varactor_res1": ("sky130_fd_pr__res_high_po_0p35", {"l": 21.4, "viagt": 100}),
    "varactor_res2": ("sky130_fd_pr__res_high_po_0p35", {"l": 24, "viagt": 100}),
}


def generate_devices(work):
    # Magic would load an old .mag of the same name and draw over it.
    os.makedirs(work, exist_ok=True)
    for name in DEVICES:
        for suffix in (".mag", ".gds"):
            path = os.path.join(work, name + suffix)
            if os.path.exists(path):
                os.remove(path)
    lines = []
    for name, (device, params) in DEVICES.items():
        lines.append(f"load {name}")
        lines.append(f"set p [sky130::{device}_defaults]")
        for key, value in params.items():
            lines.append(f"dict set p {key} {value}")
        lines.append(f"sky130::{device}_draw $p")
        lines.append(f"save {name}")
        lines.append(f"gds write {name}.gds")
    lines.append("quit -noprompt")
    with open(os.path.join(work, "generate.tcl"), "w") as script:
        script.write("\n".join(lines) + "\n")
    with open(os.path.join(work, "generate.log"), "w") as log:
        subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "generate.tcl"],
            cwd=work, check=True, stdout=log, stderr=subprocess.STDOUT,
        )

    # Magic exits cleanly even when a draw procedure fails
    for name in DEVICES:
        if not os.path.exists(os.path.join(work, f"{name}.gds")):
            sys.exit(f"Magic wrote no {name}.gds, see {work}/generate.log")


def read_device(layout, work, name):
    source = db.Layout()
    source.read(os.path.join(work, f"{name}.gds"))
    # Magic's fixed-bbox marker would give the flat cell many boundaries
    boundary = source.find_layer(235, 4)
    if boundary is not None:
        source.clear_layer(boundary)
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


def place(cell, device_cell, x, y, mirror=False, rotate=0):
    trans = db.DCplxTrans(1, rotate, False, 0, 0)
    if mirror:
        trans = db.DCplxTrans(1, 180, True, 0, 0) * trans
    trans = db.DCplxTrans(x, y) * trans
    cell.insert(db.DCellInstArray(device_cell.cell_index(), trans))


def device_boxes(device_cell, layer):
    layout = device_cell.layout()
    index = layout.find_layer(*LAYERS[layer])
    boxes = [shape.dbbox() for shape in device_cell.shapes(index).each()]
    return sorted(boxes, key=lambda b: -b.area())


# WIRING

def layer_index(cell, layer, table=LAYERS):
    return cell.layout().layer(*table[layer])


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    cell.shapes(layer_index(cell, layer)).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via_stack(cell, x, y, bottom, top):
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for metal in levels:
        box(cell, metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    for metal in levels[:-1]:
        cut = CUTS[metal]
        half = CUT_SIZE[cut] / 2
        box(cell, cut, x - half, y - half, x + half, y + half)


def label(cell, layer, x, y, text):
    cell.shapes(layer_index(cell, layer, LABELS)).insert(db.DText(text, db.DTrans(x, y)))


# CELL

PITCH = 9.0                 # slice rows, from MIM plate and implant spacing
RES_ABOVE_NFET = 4.45       # resistor centre over nfet centre
AXIS_STRAP = 2.0            # half width of the vtune strap
AXIS_CLEARANCE = 2.6        # longest resistor's inner end from the axis
MIM_GAP = 0.5
BAR = 0.6                   # x-node bar height
GATE_BAR = 1.2              # gate bar depth from the top of the poly contacts
SPINE = 0.6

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
    plate = device_boxes(mim, "met3")[0]
    top_plate = device_boxes(mim, "met4")[0]
    mim_u = outer + MIM_GAP + plate.right
    place(top, mim, side * mim_u, yc, mirror=mirror)

    # resistor over the nfet, x end outwards
    res_u = outer - res.dbbox().top
    res_y = yc + RES_ABOVE_NFET
    place(top, res, side * res_u, res_y, mirror=mirror, rotate=90)

    # x-node bar over the source and drain strips
    diff = device_boxes(nfet, "diff")[0]
    met1 = device_boxes(nfet, "met1")
    strips = [b for b in met1 if b.height() > 1 and diff.left <= b.left and b.right <= diff.right]
    ring = [b for b in met1 if b.right < diff.left][0]
    pads = [b for b in met1 if b.height() < 0.5]
    bar_y1 = yc + max(b.top for b in strips)
    bar_y2 = bar_y1 + BAR
    strip_outer = nfet_u - min(b.left for b in strips)
    hbox("met1", nfet_u - max(b.right for b in strips), bar_y1, strip_outer, bar_y2)

    # x node up to the MIM bottom plate
    via_u = strip_outer - PAD / 2
    via_stack(top, side * via_u, (bar_y1 + bar_y2) / 2, "met1", "met3")
    hbox("met3", via_u - PAD / 2, bar_y1, outer + MIM_GAP + 0.1, bar_y2)

    # x end of the resistor down to the bar
    heads = [b for b in device_boxes(res, "met1") if b.height() > 1]
    outer_head = max(heads, key=lambda b: b.top)
    inner_head = min(heads, key=lambda b: b.bottom)
    drop_u = res_u + outer_head.center().y
    hbox("met1", drop_u - 0.25, bar_y1, drop_u + 0.25, res_y + outer_head.right)

    # vvar end up to met2 and across the axis
    head_u = res_u + inner_head.bottom
    hbox("met1", head_u, res_y - 0.3, res_u + inner_head.top, res_y + 0.3)
    via_u = head_u + 0.4
    half = CUT_SIZE["via1"] / 2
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


def build_cell(layout, devices):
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


# MAIN

def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    work = os.path.join(out, "varactor_devices")
    generate_devices(work)

    layout = db.Layout()
    layout.dbu = 0.001
    devices = {name: read_device(layout, work, name) for name in DEVICES}
    build_cell(layout, devices)
    layout.write(os.path.join(out, "varactor.gds"))


if __name__ == "__main__":
    main()
