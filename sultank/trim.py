import math
import numbers
import sys
from dataclasses import dataclass

TARGET_HZ = 2.44e9
LOWEST_CODE = 0
HIGHEST_CODE = 15
ORDINALS = ("first", "second", "third", "fourth")


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Trim:
    code: int
    predicted_hz: float
    solved_code: float  # unrounded solution of the fit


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
    try:
        code = int(code_text)
    except ValueError:
        raise TrimError(f"{name}: code '{code_text}' is not an integer") from None
    try:
        freq_hz = float(freq_text)
    except ValueError:
        raise TrimError(f"{name}: frequency '{freq_text}' is not a number") from None
    return (*_check_reading(code, freq_hz, name), name)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    errors = []
    texts = []
    target_hz = TARGET_HZ

    # ARGUMENTS
    # Parsed by hand because a reading with a negative code looks like an option to argparse.
    index = 0
    while index < len(argv):
        argument = argv[index]
        if argument in ("-h", "--help"):
            print("usage: python3 -m sultank.trim CODE:FREQ_HZ CODE:FREQ_HZ [--target HZ]")
            return 0
        if argument == "--target" or argument.startswith("--target="):
            if "=" in argument:
                target_text = argument.partition("=")[2]
            elif index + 1 < len(argv):
                index += 1
                target_text = argv[index]
            else:
                target_text = None
                errors.append("--target: value missing")
            if target_text is not None:
                try:
                    target_hz = _check_target(target_text)
                except TrimError as error:
                    errors.append(str(error))
        else:
            texts.append(argument)
        index += 1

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
