# Writes the trim_batch_*.csv cases: tester readings at bands 3 and 12 of ideal tanks whose trim
# code is known, the same parts reordered, then refused rows, garbled rows and bad files.
import math
from pathlib import Path

INDUCTANCE = 3e-9
UNIT_CAP = 33e-15
TARGET_HZ = 2.44e9
HEADER = "part,code_a,freq_a_hz,code_b,freq_b_hz"
HERE = Path(__file__).parent

# part and unrounded trim code of its tank
GOOD_PARTS = [
    ("SK0001", 6.6),
    ("SK0002", 6.45),
    ("SK0003", 0.4),
    ("SK0004", -0.45),
    ("SK0005", 15.45),
    ("SK0006", 2.3),
    ("SK0007", 8.3),
    ("SK0008", 11.7),
]
MIXED_GOOD_PARTS = [("SK0101", 5.2), ("SK0107", 9.8), ("SK0114", 3.6)]


def fixed_cap(solved_code):
    target_cap = 1 / ((2 * math.pi * TARGET_HZ) ** 2 * INDUCTANCE)
    return target_cap - solved_code * UNIT_CAP


def tank_hz(code, solved_code):
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * (fixed_cap(solved_code) + code * UNIT_CAP)))


def row(part, solved_code, swapped=False):
    readings = [f"{code},{tank_hz(code, solved_code):.1f}" for code in (3, 12)]
    if swapped:
        readings.reverse()
    return ",".join([part, *readings])


def case_files():
    good = [row(part, solved) for part, solved in GOOD_PARTS]
    swapped = [row(part, solved, swapped=True) for part, solved in GOOD_PARTS]
    order = [5, 2, 7, 0, 3, 6, 1, 4]
    reordered = [row(*GOOD_PARTS[index], swapped=index % 2 == 0) for index in order]
    mixed = dict(MIXED_GOOD_PARTS)
    low = f"{tank_hz(3, 6.0):.1f}"
    high = f"{tank_hz(12, 6.0):.1f}"
    refused = [
        row("SK0101", mixed["SK0101"]),
        f"SK0102,3,{low},3,{high}",
        f"SK0103,3,{low},16,{high}",
        f"SK0104,3,nan,12,{high}",
        f"SK0105,3,{low},12,-{high}",
        f"SK0106,3,{high},12,{low}",
        row("SK0107", mixed["SK0107"], swapped=True),
        row("SK0108", 16.2),
        f"SK0109,3,{low},12,2.3GHz",
        f"SK0110,3,,12,{high}",
        f",3,{low},12,{high}",
        f"SK0111,3,{low},12",
        f"SK0112,3,{low},12,{high},0.9",
        row("SK0113", 4.0),
        row("SK0114", mixed["SK0114"]),
        row("SK0113", 4.0),
    ]
    garbled = [
        row("SK0201", 7.1).encode(),
        b"SK0202,3,2\xff52e9,12,2.29e9",
        b"tester paused",
        b'"SK0204,3,2.52e9,12,2.29e9',
        b",,,,",
        b"SK0206,three,2.52e9,twelve,2.29e9",
        row("SK0207", 7.9).encode(),
    ]

    def text(lines):
        return ("\n".join([HEADER, *lines]) + "\n").encode()

    return {
        "trim_batch_good.csv": text(good),
        "trim_batch_swapped.csv": text(swapped),
        "trim_batch_reordered.csv": text(reordered),
        "trim_batch_excel.csv": b"\xef\xbb\xbf" + text(good).replace(b"\n", b"\r\n"),
        "trim_batch_refused.csv": text(refused),
        "trim_batch_garbled.csv": HEADER.encode() + b"\n" + b"\n".join(garbled) + b"\n",
        "trim_batch_empty.csv": b"",
        "trim_batch_header_only.csv": text([]),
        "trim_batch_wrong_header.csv": text(good).replace(b"freq_a_hz", b"freq_a_ghz", 1),
        "trim_batch_semicolon.csv": text(good).replace(b",", b";"),
        "trim_batch_no_header.csv": text(good).split(b"\n", 1)[1],
    }


def main():
    for name, content in case_files().items():
        (HERE / name).write_bytes(content)


if __name__ == "__main__":
    main()
