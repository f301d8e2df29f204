# This script generated the PNG plots in doc/figures (make figures RUN="...").
import argparse
import csv
import math
import os
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

try:
    import klayout.db as db
    import klayout.lay as lay
    import matplotlib
except ImportError as error:
    sys.exit(f"plots.py: {sys.executable} has no {error.name} module, and the plots need klayout and matplotlib")

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from sultank import bands, macro, measure, model  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
CELLS = ("gm_cell", "varactor", "bank")
BANDS_HEADER = ["band", "vtune_v", "frequency_hz"]
NOISE_HEADER = ["offset_hz", "leeson_estimate_dbc", "bias_fm_estimate_dbc", "total_estimate_dbc"]

MAX_BYTES = 200_000
WIDTH_PX = 800
DPI = 100


# INPUTS

def limit(name, key):
    specs = tomllib.loads((ROOT / "signoff/sultank.limits.toml").read_text())["spec"]
    (spec,) = [spec for spec in specs if spec["name"] == name]
    return spec[key]


def read_csv(path, header):
    try:
        with open(path, newline="", encoding="utf-8") as file:
            rows = list(csv.reader(file))
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    if not rows or rows[0] != header:
        raise ValueError(f"{path}:1: header must be {','.join(header)}")
    if len(rows) < 2:
        raise ValueError(f"{path}: header but no data rows")

    table = []
    for number, row in enumerate(rows[1:], 2):
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise ValueError(f"{path}:{number}: '{','.join(row)}' is not a row of numbers") from None
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: {len(header)} finite numbers expected")
        table.append(values)
    return dict(zip(header, np.array(table).T))


def band_curves(path):
    data = read_csv(path, BANDS_HEADER)
    curves = {}
    for code in bands.CODES:
        rows = data["band"] == code
        order = np.argsort(data["vtune_v"][rows])
        vtune, frequency = data["vtune_v"][rows][order], data["frequency_hz"][rows][order]
        if not (np.any(np.isclose(vtune, bands.VTUNE_LOW)) and np.any(np.isclose(vtune, bands.VTUNE_HIGH))):
            raise ValueError(f"{path}: band {code} lacks a point at {bands.VTUNE_LOW} or {bands.VTUNE_HIGH} V")
        curves[code] = vtune, frequency
    return curves


def startup_runs(folder):
    """(corner, temperature, folder) of every CORNER_temp_T run, by corner and then temperature."""
    runs = []
    for run in folder.glob("*_temp_*"):
        corner, _, temp = run.name.rpartition("_temp_")
        try:
            temp = float(temp)
        except ValueError:
            raise ValueError(f"{run}: no temperature after _temp_") from None
        runs.append((CORNERS.index(corner) if corner in CORNERS else len(CORNERS), temp, corner, run))
    if not runs:
        raise ValueError(f"{folder}: no CORNER_temp_T run folders")
    return [(corner, temp, run) for _, temp, corner, run in sorted(runs)]


# FIGURES

def finish(figure, path, run):
    figure.text(0.995, 0.005, run, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.savefig(path, dpi=DPI, bbox_inches="tight", pad_inches=0.05)
    plt.close(figure)
    size = path.stat().st_size
    if size >= MAX_BYTES:
        raise ValueError(f"{path}: {size} bytes, must stay under {MAX_BYTES}")
    print(f"{path}: {size} bytes")


def tuning(root, out, run):
    curves = {corner: band_curves(root / f"spec/model/{corner}/model_bands.csv") for corner in CORNERS}
    figure, axes = plt.subplots(figsize=(WIDTH_PX / DPI, 5))

    axes.axhspan(bands.BAND_LOW_HZ / 1e9, bands.BAND_HIGH_HZ / 1e9, color="0.88",
                 label=f"{bands.BAND_LOW_HZ / 1e9:.2f} to {bands.BAND_HIGH_HZ / 1e9:.2f} GHz to cover")
    for code, (vtune, frequency) in curves["tt"].items():
        axes.plot(vtune, frequency / 1e9, color=COLOURS["tt"], linewidth=1, label="tt, 16 bands" if code == 0 else None)

    # Slow edges are drawn just left of each tuning end and fast edges just right, so neither hides the other
    for corner, shift in (("slow", -0.025), ("fast", 0.025)):
        for vtune in (bands.VTUNE_LOW, bands.VTUNE_HIGH):
            frequencies = [np.interp(vtune, *curves[corner][code]) for code in bands.CODES]
            axes.plot(np.full(len(frequencies), vtune + shift), np.array(frequencies) / 1e9, "_",
                      color=COLOURS[corner], markersize=8, markeredgewidth=1.5,
                      label=f"{corner}, band edges" if vtune == bands.VTUNE_LOW else None)

    for code in (bands.CODES[0], bands.CODES[-1]):
        vtune, frequency = curves["tt"][code]
        axes.annotate(f"band {code}", (vtune[-1], frequency[-1] / 1e9), xytext=(14, 0),
                      textcoords="offset points", va="center", fontsize=8)
    axes.set_xlim(bands.VTUNE_LOW - 0.1, bands.VTUNE_HIGH + 0.25)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("Frequency (GHz)")
    axes.set_title("Tuning curves of the 16 bands (model)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=8)
    figure.tight_layout()
    finish(figure, out / "tuning.png", run)


def phase_noise(root, out, run):
    curves = {corner: read_csv(root / f"spec/model/{corner}/model_noise.csv", NOISE_HEADER) for corner in CORNERS}
    figure, axes = plt.subplots(figsize=(WIDTH_PX / DPI, 5))

    for corner, data in curves.items():
        axes.semilogx(data["offset_hz"], data["total_estimate_dbc"], color=COLOURS[corner], linewidth=1.2,
                      label=f"{corner}, total")
    tt = curves["tt"]
    axes.semilogx(tt["offset_hz"], tt["leeson_estimate_dbc"], "--", color=COLOURS["tt"], linewidth=1, label="tt, Leeson")
    axes.semilogx(tt["offset_hz"], tt["bias_fm_estimate_dbc"], ":", color=COLOURS["tt"], linewidth=2, label="tt, bias FM")
    pn_limit = limit("phase_noise", "max")
    axes.plot(model.OFFSET_HZ, pn_limit, "v", color="black", markersize=8,
              label=f"limit, {pn_limit:g} dBc/Hz at {model.OFFSET_HZ / 1e6:g} MHz")

    axes.set_xlabel("Offset from the carrier (Hz)")
    axes.set_ylabel("Phase noise estimate (dBc/Hz)")
    axes.set_title(f"Phase-noise estimate (model), band holding {model.CARRIER_HZ / 1e9:g} GHz, "
                   f"vtune {model.NOISE_VTUNE:g} V")
    axes.grid(which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    finish(figure, out / "phase_noise.png", run)


def startup(root, out, run):
    figure, axes = plt.subplots(figsize=(WIDTH_PX / DPI, 5))
    styles = {}
    for corner, temp, folder in startup_runs(root / "spec/startup"):
        path = folder / "startup.dat"
        data = measure.read_wrdata(path)
        try:
            centres, amplitudes = measure.envelope(data["time"], data["v(div_p)"] - data["v(div_n)"],
                                                   macro.ENABLE_S, data["time"][-1])
        except KeyError as error:
            raise ValueError(f"{path}: no column {error}") from None
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
        style = styles.setdefault(temp, ("-", "--", "-.", ":")[len(styles) % 4])
        axes.plot((centres - macro.ENABLE_S) * 1e9, amplitudes * 1e3, style, color=COLOURS.get(corner, "black"),
                  linewidth=1, label=f"{corner}, {temp:g} C")

    startup_limit = limit("startup", "max")
    axes.axvline(startup_limit, color="black", linestyle=":", label=f"limit for 90% amplitude, {startup_limit:g} ns")
    axes.set_xlim(left=0)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Time after enable (ns)")
    axes.set_ylabel("Differential amplitude at the divider input (mV)")
    axes.set_title("Start-up envelope, band 8, vtune 0.9 V")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    finish(figure, out / "startup.png", run)


def calibration_run(root, out, run):
    path = root / "spec/calibration/tt/calibration"
    data = measure.read_wrdata(path)
    try:
        time = data["time"]
        differential = data["v(xdut.tank_p)"] - data["v(xdut.tank_n)"]
        bits = [data[f"v(atrim{bit})"] for bit in range(5)]
        strobe = data["v(det_clk)"]
        below = data["v(det_out)"]
    except KeyError as error:
        raise ValueError(f"{path}: no column {error}") from None
    half = max(strobe.max(), below.max()) / 2
    code = sum((bit > half).astype(int) << index for index, bit in enumerate(bits))
    try:
        centres, amplitudes = measure.envelope(time, differential, macro.ENABLE_S, time[-1])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None

    figure, (amplitude_axes, code_axes, logic_axes) = plt.subplots(
        3, 1, figsize=(WIDTH_PX / DPI, 6.5), sharex=True, gridspec_kw={"height_ratios": [3, 2, 1.4]})
    amplitude_axes.plot(centres * 1e9, amplitudes * 1e3, color=COLOURS["tt"], linewidth=1)
    amplitude_axes.axhline(1100, color="black", linestyle=":", linewidth=1, label="target, 1.1 V")
    amplitude_axes.set_ylabel("Tank peak (mV)")
    amplitude_axes.legend(loc="lower right", fontsize=8)
    code_axes.step(time * 1e9, code, where="post", color="black", linewidth=1)
    code_axes.set_ylabel("Tail code")
    code_axes.set_ylim(-1, 32)
    logic_axes.plot(time * 1e9, strobe / (2 * half), color="tab:purple", linewidth=1, label="det_clk")
    logic_axes.plot(time * 1e9, below / (2 * half) * 0.8 + 1.2, color="tab:orange", linewidth=1,
                    label="det_out (below target)")
    logic_axes.set_yticks([])
    logic_axes.set_xlabel("Time (ns)")
    logic_axes.legend(loc="upper left", fontsize=8, ncol=2)
    for axes in (amplitude_axes, code_axes, logic_axes):
        axes.grid(alpha=0.3)
    amplitude_axes.set_title("Calibration from enable at tt, band 8, vtune 0.9 V (calibration bench)")
    figure.tight_layout()
    finish(figure, out / "calibration.png", run)


def cell_picture(gds, properties, out, run):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ValueError(f"{gds}: cannot read ({error})") from None
    if not layout.has_cell(gds.stem):
        raise ValueError(f"{gds}: no cell named {gds.stem}")
    box = layout.cell(gds.stem).dbbox()

    figure, axes = plt.subplots(figsize=(WIDTH_PX / DPI, WIDTH_PX / DPI * box.height() / box.width() + 1), dpi=DPI)
    picture = axes.imshow(np.ones((2, 2, 3)), extent=(box.left, box.right, box.bottom, box.top), interpolation="none")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{gds.stem}, {box.width():.2f} x {box.height():.2f} um")
    figure.tight_layout()

    # The cell is drawn at the axes' own pixel size. Resampling a finished picture smears the stipples
    # into thousands of colours and takes the PNG past 200 kB.
    axes.apply_aspect()
    pixels = axes.get_window_extent()
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), True)
    view.cellview(index).cell_name = gds.stem
    view.load_layer_props(str(properties), index, False)
    view.max_hier()
    with tempfile.TemporaryDirectory() as scratch:
        image_path = Path(scratch) / "cell.png"
        view.save_image_with_options(str(image_path), round(pixels.width), round(pixels.height), 0, 1, 0, box, False)
        picture.set_data(plt.imread(image_path))
    finish(figure, out / f"layout_{gds.stem}.png", run)


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff run and the drawn cells")
    parser.add_argument("--root", type=Path, required=True, help="signoff folder, build/signoff/sultank")
    parser.add_argument("--layout", type=Path, required=True, help="folder of the cells' GDS files")
    parser.add_argument("--run", required=True, help="run text printed on every plot")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/figures")
    args = parser.parse_args()
    if not args.run.strip():
        parser.error("--run is empty (make figures RUN=\"...\")")
    if not os.environ.get("PDK_ROOT") or not os.environ.get("PDK"):
        parser.error("PDK_ROOT and PDK must be set for the kit's layer properties")
    properties = Path(os.environ["PDK_ROOT"], os.environ["PDK"], "libs.tech/klayout/tech/sky130A.lyp")

    # Missing files are all listed before any plot is rewritten
    needed = [properties, args.root / "spec/startup"]
    needed += [run / "startup.dat" for run in (args.root / "spec/startup").glob("*_temp_*")]
    needed += [args.root / f"spec/model/{corner}/{name}" for corner in CORNERS
               for name in ("model_bands.csv", "model_noise.csv")]
    needed += [args.root / "spec/calibration/tt/calibration"]
    needed += [args.layout / f"{cell}.gds" for cell in CELLS]
    missing = [str(path) for path in needed if not path.exists()]
    if missing:
        sys.exit("plots.py: missing input:\n  " + "\n  ".join(missing))

    args.out.mkdir(parents=True, exist_ok=True)
    try:
        tuning(args.root, args.out, args.run)
        phase_noise(args.root, args.out, args.run)
        startup(args.root, args.out, args.run)
        calibration_run(args.root, args.out, args.run)
        for cell in CELLS:
            cell_picture(args.layout / f"{cell}.gds", properties, args.out, args.run)
    except ValueError as error:
        sys.exit(f"plots.py: {error}")


if __name__ == "__main__":
    main()
