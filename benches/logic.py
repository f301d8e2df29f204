import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "amp_trim.sv"

BENCHES = {
    "logic": ("amp_trim_tb", "failures"),
    "reset": ("amp_trim_reset_tb", "unknown_outputs"),
}


class BenchError(Exception):
    pass


def closing(lines, figure):
    """The figure and the check count from the bench's last two lines."""
    lines = [line.strip() for line in lines if line.strip()]
    if len(lines) < 2:
        raise BenchError("the bench ended without its closing lines")
    values = []
    for line, name in zip(lines[-2:], (figure, "checks")):
        match = re.fullmatch(rf"{name} = (\d+)", line)
        if not match:
            raise BenchError(f"closing line not understood: {line!r}")
        values.append(int(match.group(1)))
    if values[1] == 0:
        raise BenchError("the bench made no checks")
    return values[0], values[1]


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}")
    return result.stdout


def simulate(mode, workdir):
    top, figure = BENCHES[mode]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")

    # COMPILE
    program = workdir / f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", str(program), str(RTL), str(ROOT / "benches" / f"{top}.sv")],
        workdir / f"{top}.compile.log")

    # SIMULATE
    output = run(["vvp", "-n", str(program)], workdir / f"{top}.log")
    lines = output.splitlines()
    try:
        value, checks = closing(lines, figure)
    except BenchError:
        sys.stderr.write(output)
        raise
    return lines[:-2], figure, value, checks


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.stderr.write(f"usage: python3 benches/logic.py {'|'.join(BENCHES)}\n")
        return 2
    if "SIGNOFF_DIR" not in os.environ:
        sys.stderr.write("SIGNOFF_DIR is not set\n")
        return 2
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        echo, figure, value, checks = simulate(argv[1], workdir)
    except BenchError as problem:
        sys.stderr.write(f"logic bench {argv[1]}: {problem}\n")
        return 1

    # Closing lines come last and once, as the figures
    for line in echo:
        if line.strip():
            print(line)
    print(f"{figure} = {value}")
    print(f"checks = {checks}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
