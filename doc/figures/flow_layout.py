import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DEFAULT_GDS = ROOT / "build" / "flow" / "results" / "sky130hd" / "amp_trim" / "base" / "6_final.gds"
OUT = Path(__file__).resolve().parent / "amp_trim_layout.png"

MAX_BYTES = 200_000
SIZE_PX = 640

try:
    import klayout.lay as lay
except ImportError:
    sys.exit(f"flow_layout.py: {sys.executable} has no klayout module")


def main():
    parser = argparse.ArgumentParser(description="Draw the routed amp_trim from the flow's final GDS.")
    parser.add_argument("gds", nargs="?", type=Path, default=DEFAULT_GDS)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args()

    properties = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    for path in (args.gds, properties):
        if not path.is_file():
            sys.exit(f"flow_layout.py: {path} not found")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(args.gds), True)
    view.load_layer_props(str(properties), index, False)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(args.out), SIZE_PX, SIZE_PX)

    size = args.out.stat().st_size
    if size > MAX_BYTES:
        sys.exit(f"flow_layout.py: {args.out} is {size} bytes, more than {MAX_BYTES}")
    print(f"{args.out} ({size} bytes)")


if __name__ == "__main__":
    main()
