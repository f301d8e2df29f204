import os
import subprocess
import sys

import klayout.db as db

# LAYERS

LAYERS = {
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
}
LABEL_LAYERS = {
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}

METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# cut size, cut spacing and the larger of the two metal enclosures
CUTS = {
    "mcon": (0.17, 0.19, 0.06),
    "via1": (0.15, 0.17, 0.085),
    "via2": (0.20, 0.20, 0.085),
    "via3": (0.20, 0.20, 0.09),
    "via4": (0.80, 0.80, 0.31),
}
CUT_BELOW = {"met1": "mcon", "met2": "via1", "met3": "via2", "met4": "via3", "met5": "via4"}

# DEVICES

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = os.path.join(PDK_ROOT, "sky130A/libs.tech/magic/sky130A.magicrc")

# four of these make the tail bypass
BYPASS_W, BYPASS_L = 24.4, 20.46

# Gate contacts of an L = 0.15 device alternate between the top and bottom rows,
# so both gate bars are strapped in CELL. Ring metal is asked for only on the side
# that is wired, to leave the other ring sides free for met1 crossings.
DEVICES = {
    "gm_mp": ("sky130_fd_pr__pfet_01v8", "w 10 l 0.15 nf 20 viagt 100"),
    "gm_mn": ("sky130_fd_pr__nfet_01v8_lvt", "w 6 l 0.15 nf 8 viagb 100"),
    "gm_cc": ("sky130_fd_pr__cap_mim_m3_1", "w 11 l 11"),
    "gm_cbn": ("sky130_fd_pr__cap_mim_m3_1", "w 16 l 16"),
    "gm_cb": ("sky130_fd_pr__cap_mim_m3_1", f"w {BYPASS_W} l {BYPASS_L}"),
    "gm_rb": ("sky130_fd_pr__res_high_po_0p35", "l 8.2 viagr 100"),
}

GENERATOR = """proc generate {name device settings} {
    load $name
    set p [sky130::${device}_defaults]
    foreach {key value} $settings { dict set p $key $value }
    sky130::${device}_draw $p
    save $name
    gds write $name.gds
}
"""


def generate(work):
    os.makedirs(work, exist_ok=True)

    # Magic's load would draw over a .mag left by an earlier build
    for name in DEVICES:
        for suffix in (".mag", ".gds"):
            path = os.path.join(work, name + suffix)
            if os.path.exists(path):
                os.remove(path)

    script = GENERATOR
    for name, (device, settings) in DEVICES.items():
        script += f"generate {name} {device} {{{settings}}}\n"
    script += "quit -noprompt\n"
    with open(os.path.join(work, "generate.tcl"), "w") as handle:
        handle.write(script)
    with open(os.path.join(work, "magic.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "generate.tcl"],
                       cwd=work, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                       check=True)
    for name in DEVICES:
        if not os.path.exists(os.path.join(work, name + ".gds")):
            sys.exit(f"magic wrote no {name}.gds, see {work}/magic.log")


def load_devices(layout, work):
    for name in DEVICES:
        layout.read(os.path.join(work, name + ".gds"))
    return {name: layout.cell(name) for name in DEVICES}


def place(cell, device_cell, x, y, mirror=False, rotate=0):
    # mirror is about the x axis before rotation, so mirror=True, rotate=180 flips x
    trans = db.DCplxTrans(1.0, rotate, mirror, x, y)
    cell.insert(db.DCellInstArray(device_cell.cell_index(), trans))


# WIRING

def layer_index(cell, name, table=LAYERS):
    number, datatype = table[name]
    return cell.layout().layer(number, datatype)


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer_index(cell, layer)).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(cell, via, x1, y1, x2, y2, margin_x=None, margin_y=None):
    size, space, enclosure = CUTS[via]
    margin_x = enclosure if margin_x is None else margin_x
    margin_y = enclosure if margin_y is None else margin_y
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    pitch = size + space
    columns = int((x2 - x1 - 2 * margin_x + space) / pitch + 1e-6)
    rows = int((y2 - y1 - 2 * margin_y + space) / pitch + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {via} in {x1} {y1} {x2} {y2}")
    # centre the array on the 5 nm grid
    left = round(((x1 + x2) / 2 - (columns * pitch - space) / 2) / 0.005) * 0.005
    bottom = round(((y1 + y2) / 2 - (rows * pitch - space) / 2) / 0.005) * 0.005
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            box(cell, via, x, y, x + size, y + size)


def via_stack(cell, x, y, bottom, top, width=0.8, height=0.8):
    x1, y1, x2, y2 = x - width / 2, y - height / 2, x + width / 2, y + height / 2
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        box(cell, metal, x1, y1, x2, y2)
    for metal in levels[1:]:
        cuts(cell, CUT_BELOW[metal], x1, y1, x2, y2)


def label(cell, layer, x, y, text):
    cell.shapes(layer_index(cell, layer, LABEL_LAYERS)).insert(db.DText(text, x, y))


# CELL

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
        place(cell, devices["gm_cb"], column_left, row, mirror=True, rotate=180)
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
    for j in range(21):
        x = xp - 4.8 + 0.48 * j
        y1, y2 = (y0 + 0.5, y0 + 4.6) if j % 2 == 0 else (y0 - 4.6, y0 - 0.5)
        box(cell, "met1", x - 0.13, y1, x + 0.13, y2)
        cuts(cell, "via1", x - 0.13, y1, x + 0.13, y2, margin_x=0.055)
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
    for j in range(9):
        x = xn - 1.92 + 0.48 * j
        y1, y2 = (y0 + 0.4, y0 + 2.9) if j % 2 == 1 else (y0 - 2.9, y0 - 0.4)
        box(cell, "met1", x - 0.13, y1, x + 0.13, y2)
        cuts(cell, "via1", x - 0.13, y1, x + 0.13, y2, margin_x=0.055)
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


# MAIN

def main(out):
    work = os.path.join(out, "gm_cell_dev")
    generate(work)
    layout = db.Layout()
    layout.dbu = 0.001
    devices = load_devices(layout, work)
    gm_cell(layout, devices)
    layout.write(os.path.join(out, "gm_cell.gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
