import pytest

from benches import logic


def test_closing_lines_give_the_figure_and_checks():
    lines = ["FAIL  937.50 ns slow Q 9: code 2 low 0", "calibrations 482", "failures = 3", "checks = 33420", ""]
    assert logic.closing(lines, "failures") == (3, 33420)


def test_reset_figure():
    assert logic.closing(["unknown_outputs = 0", "checks = 77"], "unknown_outputs") == (0, 77)


@pytest.mark.parametrize(
    "lines",
    [
        [],
        ["checks = 10"],
        ["failures = 0"],
        ["calibrations 482", "failures = 0"],
        ["failures = 0", "checks = 10", "trailing text"],
        ["checks = 10", "failures = 0"],
        ["failures = x", "checks = 10"],
        ["failures = -1", "checks = 10"],
        ["failures = 0", "checks = 0"],
        ["failures = 0 ", "checks = 10 extra"],
    ],
)
def test_bench_without_valid_closing_lines_is_an_error(lines):
    with pytest.raises(logic.BenchError):
        logic.closing(lines, "failures")


def test_wrong_figure_name_is_an_error():
    with pytest.raises(logic.BenchError):
        logic.closing(["failures = 0", "checks = 10"], "unknown_outputs")


def test_main_refuses_an_unknown_bench(capsys):
    assert logic.main(["logic.py", "timing"]) == 2
    assert "=" not in capsys.readouterr().out


def test_main_needs_the_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["logic.py", "logic"]) == 2
    assert capsys.readouterr().out == ""


def test_missing_simulator_prints_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    assert logic.main(["logic.py", "logic"]) == 1
    assert capsys.readouterr().out == ""
