import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sultank import measure, trim  # noqa: E402

TESTER_TEMP = 27
TESTER_VDD = 1.8
TESTER_CODES = (3, 12)
TRIM_VTUNE = 0.9
KVCO_POINTS = [round(0.4 + 0.1 * step, 1) for step in range(11)]
TARGET_HZ = trim.TARGET_HZ
RUN_NS = 45
WINDOW = (30e-9, 45e-9)

DECK = """Sultank tuning bench, {title}
.include {header}
.include {netlist}
.include {root}/spice/inductor.spice
.include {root}/spice/sultank.spice
.include {root}/benches/divider_input.spice
{temp_line}
.param supply={supply}

* SUPPLIES AND ENABLE
vsup vdd 0 {{supply}}
vdiv vdd_div 0 1.8
ren vdd en 50

* BAND CODE AND TUNING
{band_lines}
vtn tune_drive 0 dc {vtune}
rtn tune_drive vtune 1k
ctn vtune 0 10p

* REFERENCE CURRENT
iref vdd iref 50u
riref vdd iref 10meg

* MACRO AND DIVIDER LOAD
xdut vdd 0 en band3 band2 band1 band0 vtune iref out_p out_n sultank
rwp out_p div_p 20
rwn out_n div_n 20
cwp div_p 0 10f
cwn div_n 0 10f
xdiv div_p div_n vdd_div 0 divider_input

* START KICK
* The run starts enabled at its operating point, so a 100 ps current pulse across the tank starts it
ikick xdut.tank_p xdut.tank_n pulse(0 1m 0.1n 50p 50p 100p)

.control
set num_threads=1
save v(div_p) v(div_n)
set wr_singlescale
set wr_vecnames
foreach point {points}
  alter vtn dc = $point
  tran 5p {run_ns}n 0 5p
  wrdata {name}_$point v(div_p) v(div_n)
end
.endc
.end
"""


def band_lines(code):
    lines = []
    for bit in range(4):
        if code >> bit & 1:
            lines.append(f"rb{bit} vdd band{bit} 1k")
        else:
            lines.append(f"rb{bit} band{bit} 0 1k")
    return "\n".join(lines)


# The kit's models need HSPICE compatibility, and every run keeps to one thread
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def simulate(name, title, code, points, temp, supply, workdir):
    deck = DECK.format(
        title=title,
        header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"],
        root=ROOT,
        temp_line=f".temp {temp}" if temp is not None else "",
        supply=supply,
        band_lines=band_lines(code),
        vtune=points[0],
        points=" ".join(f"{point:.1f}" for point in points),
        run_ns=RUN_NS,
        name=name,
    )
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", deck_path.name, "-o", f"{name}.log"], cwd=workdir
    )
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck_path}, see {name}.log")

    frequencies = []
    for point in points:
        data = measure.read_wrdata(workdir / f"{name}_{point:.1f}")
        differential = data["v(div_p)"] - data["v(div_n)"]
        frequencies.append(measure.frequency_hz(data["time"], differential, *WINDOW))
    return frequencies


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    (workdir / ".spiceinit").write_text(SPICEINIT)
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])

    # TESTER READINGS
    # The part is trimmed once, at the tester's temperature and supply, on the corner's process
    readings = []
    for code in TESTER_CODES:
        (frequency,) = simulate(
            f"read_{code}", f"tester reading at band {code}", code, [TRIM_VTUNE],
            TESTER_TEMP, TESTER_VDD, workdir,
        )
        readings.append((code, frequency))
        print(f"reading_band{code}_ghz = {frequency / 1e9:.5f}")
    result = trim.pick_code(readings)
    print(f"trim_code = {result.code}")
    print(f"trim_predicted_ghz = {result.predicted_hz / 1e9:.5f}")

    # TRIMMED PART AT THE CORNER
    frequencies = simulate(
        "corner", f"band {result.code} at the corner", result.code, KVCO_POINTS,
        None, corner_vdd, workdir,
    )
    trimmed = frequencies[KVCO_POINTS.index(TRIM_VTUNE)]
    least, greatest = measure.tuning_gain(KVCO_POINTS, frequencies)
    print(f"corner_temp_c = {corner_temp:g}")
    print(f"trimmed_ghz = {trimmed / 1e9:.5f}")
    print(f"trim_error_mhz = {abs(trimmed - TARGET_HZ) / 1e6:.2f}")
    print(f"kvco_min_mhz_per_v = {least:.2f}")
    print(f"kvco_max_mhz_per_v = {greatest:.2f}")


if __name__ == "__main__":
    main()
