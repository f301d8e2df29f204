import csv
import subprocess
import sys
from pathlib import Path

import pytest

from sultank.trim import BATCH_COLUMNS, Refused, TrimError, trim_batch
from tests.cases.trim_batch_cases import GOOD_PARTS, case_files, row, tank_hz

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GOOD_CODES = {"SK0001": 7, "SK0002": 6, "SK0003": 0, "SK0004": 0,
              "SK0005": 15, "SK0006": 2, "SK0007": 8, "SK0008": 12}
MIXED_CODES = {"SK0101": 5, "SK0107": 10, "SK0114": 4}
SOLVED = dict(GOOD_PARTS) | {"SK0101": 5.2, "SK0107": 9.8, "SK0114": 3.6}

REFUSED = [
    (3, "SK0102", "second reading '3:2285657381.5': same code as the first reading"),
    (4, "SK0103", "second reading '16:2285657381.5': code 16 is outside 0 to 15"),
    (5, "SK0104", "first reading '3:nan': frequency is not finite"),
    (6, "SK0105", "second reading '12:-2285657381.5': frequency must be positive"),
    (7, "SK0106", "second reading '12:2529898952.3': code 12 must read a lower frequency"),
    (9, "SK0108", "solves to code 16.20, outside the bank"),
    (10, "SK0109", "second reading '12:2.3GHz': frequency '2.3GHz' is not a number"),
    (11, "SK0110", "first reading '3:': frequency '' is not a number"),
    (12, "", "part identifier is empty"),
    (13, "SK0111", "4 fields, expected 5"),
    (14, "SK0112", "6 fields, expected 5"),
    (15, "SK0113", "part identifier repeated, also on line 17"),
    (17, "SK0113", "part identifier repeated, also on line 15"),
]

GARBLED = [
    (3, "SK0202", "row is not valid UTF-8 text"),
    (4, "tester paused", "1 field, expected 5 (part,code_a,freq_a_hz,code_b,freq_b_hz)"),
    (5, "", "not a CSV row (unexpected end of data)"),
    (6, "", "part identifier is empty"),
    (7, "SK0206", "first reading 'three:2.52e9': code 'three' is not an integer; "
                  "second reading 'twelve:2.29e9': code 'twelve' is not an integer"),
]

FILE_FAILURES = [
    ("trim_batch_empty.csv", "input is empty, expected a header row"),
    ("trim_batch_header_only.csv", "no parts after the header row on line 1"),
    ("trim_batch_wrong_header.csv", "line 1: header row must be 'part,code_a,freq_a_hz,code_b,"),
    ("trim_batch_semicolon.csv", "got 'part;code_a;freq_a_hz;code_b;freq_b_hz'"),
    ("trim_batch_no_header.csv", "got 'SK0001,3,2549101038.7,12,2299788044.4'"),
]


def read_case(name):
    with open(CASES / name, encoding="utf-8-sig", errors="replace") as file:
        return trim_batch(file)


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "sultank.trim", *arguments],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def read_output(path):
    with open(path, newline="") as file:
        return list(csv.reader(file))


def check_output(rows, codes):
    assert rows[0] == ["part", "code", "predicted_hz"]
    assert [part for part, _, _ in rows[1:]] == list(codes)
    for part, code, predicted_hz in rows[1:]:
        assert int(code) == codes[part]
        assert int(predicted_hz) == pytest.approx(tank_hz(codes[part], SOLVED[part]), abs=2)


def test_case_files_are_current():
    for name, content in case_files().items():
        assert (CASES / name).read_bytes() == content, f"{name} is stale, rerun trim_batch_cases.py"


# KNOWN ANSWERS

def test_good_parts():
    picked, refused = read_case("trim_batch_good.csv")
    assert refused == []
    assert [part for part, _ in picked] == list(GOOD_CODES)
    for part, trim in picked:
        assert trim.code == GOOD_CODES[part]
        assert trim.predicted_hz == pytest.approx(tank_hz(trim.code, SOLVED[part]), abs=2)
        assert trim.solved_code == pytest.approx(SOLVED[part], abs=1e-6)


@pytest.mark.parametrize("name", ["trim_batch_swapped.csv", "trim_batch_reordered.csv",
                                  "trim_batch_excel.csv"])
def test_same_parts_in_another_form(name):
    good, _ = read_case("trim_batch_good.csv")
    picked, refused = read_case(name)
    assert refused == []
    with open(CASES / name, encoding="utf-8-sig") as file:
        order = [line.split(",")[0] for line in file.read().splitlines()[1:]]
    assert [part for part, _ in picked] == order
    assert dict(picked) == dict(good)


def test_lines_without_newlines():
    lines = ["part,code_a,freq_a_hz,code_b,freq_b_hz", "", row("SK0009", 6.6), "  "]
    picked, refused = trim_batch(lines)
    assert refused == []
    assert [(part, trim.code) for part, trim in picked] == [("SK0009", 7)]


def test_other_target():
    target_hz = tank_hz(10.2, 6.6)
    picked, _ = trim_batch([",".join(BATCH_COLUMNS), row("SK0009", 6.6)], target_hz=target_hz)
    assert picked[0][1].code == 10


def test_bad_target():
    with pytest.raises(TrimError, match="target 'fast'"):
        trim_batch([",".join(BATCH_COLUMNS), row("SK0009", 6.6)], target_hz="fast")


# REFUSED ROWS

def test_refused_rows_among_good_ones():
    picked, refused = read_case("trim_batch_refused.csv")
    assert {part: trim.code for part, trim in picked} == MIXED_CODES
    assert [part for part, _ in picked] == list(MIXED_CODES)
    assert [(refusal.line, refusal.part) for refusal in refused] == [
        (line, part) for line, part, _ in REFUSED]
    for refusal, (_, _, message) in zip(refused, REFUSED):
        assert message in refusal.reason


def test_garbled_rows():
    picked, refused = read_case("trim_batch_garbled.csv")
    assert [(part, trim.code) for part, trim in picked] == [("SK0201", 7), ("SK0207", 8)]
    assert refused == [Refused(line, part, message) for line, part, message in GARBLED]


def test_repeated_three_times():
    lines = [",".join(BATCH_COLUMNS), row("SK0009", 6.6), row("SK0010", 3.0),
             row("SK0009", 6.6), "SK0009,3,2.6e9"]
    picked, refused = trim_batch(lines)
    assert [part for part, _ in picked] == ["SK0010"]
    assert [str(refusal) for refusal in refused] == [
        "part 'SK0009' (line 2): part identifier repeated, also on lines 4, 5",
        "part 'SK0009' (line 4): part identifier repeated, also on lines 2, 5",
        "part 'SK0009' (line 5): 3 fields, expected 5 (part,code_a,freq_a_hz,code_b,freq_b_hz)",
    ]


@pytest.mark.parametrize("name, message", FILE_FAILURES)
def test_bad_file(name, message):
    with pytest.raises(TrimError) as caught:
        read_case(name)
    assert message in str(caught.value)


# COMMAND LINE

def test_cli_good(tmp_path):
    out = tmp_path / "out.csv"
    result = run_cli("--batch", str(CASES / "trim_batch_good.csv"), "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""
    assert result.stderr == ""
    check_output(read_output(out), GOOD_CODES)


def test_cli_standard_output(tmp_path):
    out = tmp_path / "out.csv"
    run_cli("--batch", str(CASES / "trim_batch_reordered.csv"), f"--out={out}")
    result = run_cli(f"--batch={CASES / 'trim_batch_reordered.csv'}")
    assert result.returncode == 0, result.stderr
    assert result.stdout == out.read_text()


def test_cli_refused(tmp_path):
    out = tmp_path / "out.csv"
    result = run_cli("--batch", str(CASES / "trim_batch_refused.csv"), "--out", str(out))
    assert result.returncode == 1
    check_output(read_output(out), MIXED_CODES)
    lines = result.stderr.splitlines()
    assert len(lines) == len(REFUSED) + 1
    for text, (line, part, message) in zip(lines, REFUSED):
        where = f"part '{part}' (line {line})" if part else f"line {line}"
        assert text.startswith(f"sultank.trim: {where}: ")
        assert message in text
    assert lines[-1] == "sultank.trim: 13 of 16 rows refused"


def test_cli_garbled(tmp_path):
    out = tmp_path / "out.csv"
    result = run_cli("--batch", str(CASES / "trim_batch_garbled.csv"), "--out", str(out))
    assert result.returncode == 1
    assert [fields[:2] for fields in read_output(out)[1:]] == [["SK0201", "7"], ["SK0207", "8"]]
    for _, _, message in GARBLED:
        assert message in result.stderr


@pytest.mark.parametrize("name, message", FILE_FAILURES + [
    ("trim_batch_missing.csv", "trim_batch_missing.csv: No such file or directory"),
])
def test_cli_bad_file(tmp_path, name, message):
    out = tmp_path / "out.csv"
    result = run_cli("--batch", str(CASES / name), "--out", str(out))
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""
    assert not out.exists()


@pytest.mark.parametrize("arguments, message", [
    (["--batch"], "--batch: value missing"),
    (["--out", "out.csv"], "--out: only taken with --batch"),
    (["--batch", "tests/cases/trim_batch_good.csv", "3:2.6e9"], "'3:2.6e9': no readings are taken"),
    (["--batch", "tests/cases/trim_batch_good.csv", "--target", "abc"], "target 'abc'"),
    (["--batch", "tests/cases/trim_batch_good.csv", "--out", "/nonexistent/out.csv"],
     "/nonexistent/out.csv: No such file or directory"),
])
def test_cli_bad_arguments(arguments, message):
    result = run_cli(*arguments)
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""


def test_cli_target(tmp_path):
    batch = tmp_path / "batch.csv"
    batch.write_text(f"{','.join(BATCH_COLUMNS)}\n{row('SK0009', 6.6)}\n")
    result = run_cli("--batch", str(batch), "--target", repr(tank_hz(10.2, 6.6)))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[1].startswith("SK0009,10,")


def test_cli_usage_names_the_columns():
    result = run_cli("--help")
    assert result.returncode == 0
    assert "part,code_a,freq_a_hz,code_b,freq_b_hz" in result.stdout
    assert "part,code,predicted_hz" in result.stdout
