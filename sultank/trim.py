import csv
import math
import numbers
import sys
from dataclasses import dataclass

TARGET_HZ = 2.44e9
LOWEST_CODE = 0
HIGHEST_CODE = 15
ORDINALS = ("first", "second", "third", "fourth")
BATCH_COLUMNS = ("part", "code_a", "freq_a_hz", "code_b", "freq_b_hz")
OUTPUT_COLUMNS = ("part", "code", "predicted_hz")

USAGE = """\
usage: python3 -m sultank.trim CODE:FREQ_HZ CODE:FREQ_HZ [--target HZ]
       python3 -m sultank.trim --batch IN.csv [--out OUT.csv] [--target HZ]

A reading is a band code (0 to 15) and the frequency in Hz at 0.9 V tuning. The tester reads
bands 3 and 12, and the code nearest to the target (2.44 GHz unless --target is given) is picked.

The batch input is a CSV file with this header row and then one row per part:
  part,code_a,freq_a_hz,code_b,freq_b_hz
code_a and freq_a_hz hold the first reading, code_b and freq_b_hz the second, and the two readings
may come in either order. The output (standard output without --out) has the header row
  part,code,predicted_hz
and one row for every trimmed part, in input order, with the predicted frequency in whole Hz.
Every refused part is reported on standard error with its line number and reason, and the other
parts are still written. A part identifier found on more than one row is refused on all of them.
The batch exit status is 0 when every part is trimmed, 1 when any part is refused and 2 when the
arguments are wrong or the input cannot be read (a missing or empty file, a wrong header row or
no parts).
"""


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Trim:
    code: int
    predicted_hz: float
    solved_code: float  # unrounded solution of the fit


@dataclass(frozen=True)
class Refused:
    line: int
    part: str  # empty when the row gives no identifier
    reason: str

    def __str__(self):
        if self.part:
            return f"part '{self.part}' (line {self.line}): {self.reason}"
        return f"line {self.line}: {self.reason}"


def _name(position, text):
    if position < len(ORDINALS):
        return f"{ORDINALS[position]} reading '{text}'"
    return f"reading {position + 1} '{text}'"


def _check_reading(code, freq_hz, name):
    whole = isinstance(code, numbers.Integral) or isinstance(code, float) and code.is_integer()
    if isinstance(code, bool) or not whole:
        raise TrimError(f"{name}: code is not an integer")
    if not LOWEST_CODE <= code <= HIGHEST_CODE:
        raise TrimError(f"{name}: code {code} is outside {LOWEST_CODE} to {HIGHEST_CODE}")
    try:
        freq_hz = float(freq_hz)
    except (TypeError, ValueError):
        raise TrimError(f"{name}: frequency is not a number") from None
    if not math.isfinite(freq_hz):
        raise TrimError(f"{name}: frequency is not finite")
    if freq_hz <= 0:
        raise TrimError(f"{name}: frequency must be positive")
    return int(code), freq_hz


def _check_target(target):
    try:
        target_hz = float(target)
    except (TypeError, ValueError):
        target_hz = math.nan
    if not math.isfinite(target_hz) or target_hz <= 0:
        raise TrimError(f"target '{target}': must be a finite positive frequency in Hz")
    return target_hz


def _solve(checked, target_hz):
    target_hz = _check_target(target_hz)

    # FIT 1/F^2 IN CODE
    # Sorting first makes the arithmetic, and so the answer, identical for either order.
    (low_code, low_freq, low_name), (high_code, high_freq, high_name) = sorted(checked)
    if low_code == high_code:
        raise TrimError(f"{checked[1][2]}: same code as the {checked[0][2]}")
    slope = (high_freq**-2 - low_freq**-2) / (high_code - low_code)
    if slope <= 0:
        raise TrimError(
            f"{high_name}: code {high_code} must read a lower frequency than "
            f"code {low_code} ({low_freq:.6g} Hz)"
        )
    intercept = low_freq**-2 - slope * low_code

    # SOLVE FOR TARGET
    solved = (target_hz**-2 - intercept) / slope
    if not LOWEST_CODE - 0.5 <= solved <= HIGHEST_CODE + 0.5:
        raise TrimError(
            f"target {target_hz:.6g} Hz: solves to code {solved:.2f}, outside the bank"
        )
    code = min(math.floor(solved + 0.5), HIGHEST_CODE)
    inverse_square = intercept + slope * code
    if inverse_square <= 0:
        raise TrimError(f"fit through {low_name} and {high_name} gives no frequency at code {code}")
    return Trim(code, inverse_square**-0.5, solved)


def pick_code(readings, target_hz=TARGET_HZ):
    readings = list(readings)
    if len(readings) != 2:
        raise TrimError(f"two readings expected, got {len(readings)}")
    checked = []
    for position, reading in enumerate(readings):
        try:
            code, freq_hz = reading
        except (TypeError, ValueError):
            raise TrimError(f"{_name(position, reading)}: expected (code, frequency)") from None
        name = _name(position, f"{code}:{freq_hz}")
        checked.append((*_check_reading(code, freq_hz, name), name))
    return _solve(checked, target_hz)


def parse_reading(text, position):
    name = _name(position, text)
    code_text, separator, freq_text = text.partition(":")
    if not separator:
        raise TrimError(f"{name}: expected CODE:FREQ_HZ")
    return _parse_fields(code_text, freq_text, name)


def _parse_fields(code_text, freq_text, name):
    try:
        code = int(code_text)
    except ValueError:
        raise TrimError(f"{name}: code '{code_text}' is not an integer") from None
    try:
        freq_hz = float(freq_text)
    except ValueError:
        raise TrimError(f"{name}: frequency '{freq_text}' is not a number") from None
    return (*_check_reading(code, freq_hz, name), name)


# BATCH

def _fields(line):
    return [field.strip() for field in next(csv.reader([line], strict=True), [])]


def _trim_row(fields, target_hz):
    if len(fields) != len(BATCH_COLUMNS):
        count = f"{len(fields)} field" + ("" if len(fields) == 1 else "s")
        raise TrimError(f"{count}, expected {len(BATCH_COLUMNS)} ({','.join(BATCH_COLUMNS)})")
    if not fields[0]:
        raise TrimError("part identifier is empty")
    checked = []
    errors = []
    for position, (code_text, freq_text) in enumerate([fields[1:3], fields[3:5]]):
        try:
            name = _name(position, f"{code_text}:{freq_text}")
            checked.append(_parse_fields(code_text, freq_text, name))
        except TrimError as error:
            errors.append(str(error))
    if errors:
        raise TrimError("; ".join(errors))
    return _solve(checked, target_hz)


def trim_batch(lines, target_hz=TARGET_HZ):
    target_hz = _check_target(target_hz)
    numbered = ((number, line) for number, line in enumerate(lines, start=1) if line.strip())

    # HEADER
    try:
        header_number, header_line = next(numbered)
    except StopIteration:
        raise TrimError("input is empty, expected a header row") from None
    try:
        header = _fields(header_line)
    except csv.Error:
        header = None
    if header is None or tuple(header) != BATCH_COLUMNS:
        raise TrimError(
            f"line {header_number}: header row must be '{','.join(BATCH_COLUMNS)}', "
            f"got '{header_line.strip()}'"
        )

    # PARTS
    rows = []
    for number, line in numbered:
        part = ""
        try:
            fields = _fields(line)
            if fields and "\ufffd" not in fields[0]:
                part = fields[0]
            if "\ufffd" in line:
                raise TrimError("row is not valid UTF-8 text")
            rows.append((number, part, _trim_row(fields, target_hz), None))
        except TrimError as error:
            rows.append((number, part, None, str(error)))
        except csv.Error as error:
            rows.append((number, part, None, f"not a CSV row ({error})"))
    if not rows:
        raise TrimError(f"no parts after the header row on line {header_number}")

    # REPEATED PARTS
    # Every row of a repeated identifier is refused, because the file does not say which of its
    # readings is current.
    lines_of_part = {}
    for number, part, _, _ in rows:
        if part:
            lines_of_part.setdefault(part, []).append(number)
    picked = []
    refused = []
    for number, part, trim, reason in rows:
        others = [str(other) for other in lines_of_part.get(part, []) if other != number]
        if reason is None and others:
            plural = "s" if len(others) > 1 else ""
            reason = f"part identifier repeated, also on line{plural} {', '.join(others)}"
        if reason is None:
            picked.append((part, trim))
        else:
            refused.append(Refused(number, part, reason))
    return picked, refused


def write_picked(picked, file):
    writer = csv.writer(file, lineterminator="\n")
    writer.writerow(OUTPUT_COLUMNS)
    for part, trim in picked:
        writer.writerow([part, trim.code, f"{trim.predicted_hz:.0f}"])


def _run_batch(given, values, texts, target_hz, errors):
    in_path = values["--batch"]
    out_path = values["--out"]
    if "--batch" not in given:
        errors.append("--out: only taken with --batch")
    for text in texts:
        errors.append(f"'{text}': no readings are taken with --batch")

    # READ AND TRIM
    # Bad bytes are decoded as replacement characters, so they refuse their own row only.
    if not errors:
        try:
            with open(in_path, encoding="utf-8-sig", errors="replace") as file:
                picked, refused = trim_batch(file, target_hz)
        except OSError as error:
            errors.append(f"{in_path}: {error.strerror or error}")
        except TrimError as error:
            errors.append(f"{in_path}: {error}")

    # WRITE
    if not errors:
        try:
            if out_path in (None, "-"):
                write_picked(picked, sys.stdout)
            else:
                with open(out_path, "w", newline="") as file:
                    write_picked(picked, file)
        except OSError as error:
            errors.append(f"{out_path}: {error.strerror or error}")

    if errors:
        for error in errors:
            print(f"sultank.trim: {error}", file=sys.stderr)
        return 2
    for refusal in refused:
        print(f"sultank.trim: {refusal}", file=sys.stderr)
    if refused:
        total = len(picked) + len(refused)
        print(f"sultank.trim: {len(refused)} of {total} rows refused", file=sys.stderr)
        return 1
    return 0


# COMMAND LINE

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    errors = []
    texts = []
    values = {"--target": None, "--batch": None, "--out": None}
    given = set()

    # ARGUMENTS
    # Parsed by hand because a reading with a negative code looks like an option to argparse.
    index = 0
    while index < len(argv):
        argument = argv[index]
        option, equals, value = argument.partition("=")
        if argument in ("-h", "--help"):
            print(USAGE, end="")
            return 0
        if option in values:
            given.add(option)
            if not equals:
                if index + 1 < len(argv):
                    index += 1
                    value = argv[index]
                else:
                    value = None
                    errors.append(f"{option}: value missing")
            if value is not None:
                values[option] = value
        else:
            texts.append(argument)
        index += 1
    target_hz = TARGET_HZ
    if values["--target"] is not None:
        try:
            target_hz = _check_target(values["--target"])
        except TrimError as error:
            errors.append(str(error))
    if "--batch" in given or "--out" in given:
        return _run_batch(given, values, texts, target_hz, errors)

    # READINGS
    readings = []
    for position, text in enumerate(texts):
        if position >= 2:
            errors.append(f"{_name(position, text)}: extra reading, two expected")
            continue
        try:
            readings.append(parse_reading(text, position))
        except TrimError as error:
            errors.append(str(error))
    for position in range(len(texts), 2):
        errors.append(f"{ORDINALS[position]} reading: missing, expected CODE:FREQ_HZ")

    if not errors:
        try:
            trim = _solve(readings, target_hz)
        except TrimError as error:
            errors.append(str(error))
    if errors:
        for error in errors:
            print(f"sultank.trim: {error}", file=sys.stderr)
        return 2

    print(f"code = {trim.code}")
    print(f"predicted_ghz = {trim.predicted_hz / 1e9:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
