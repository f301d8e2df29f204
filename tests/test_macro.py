import importlib
import math
import re

import pytest

from sultank import macro


def test_band_code_sets_each_bit():
    lines = macro.band_lines(6, 1.8).splitlines()
    assert "vb0 band_drive0 0 dc 0" in lines
    assert "vb1 band_drive1 0 dc 1.8" in lines
    assert "vb2 band_drive2 0 dc 1.8" in lines
    assert "vb3 band_drive3 0 dc 0" in lines
    assert "rb3 band_drive3 band3 1k" in lines


def test_alter_follows_the_code():
    assert macro.alter_band(9, 1.62).splitlines() == [
        "alter vb0 dc = 1.62", "alter vb1 dc = 0", "alter vb2 dc = 0", "alter vb3 dc = 1.62",
    ]


@pytest.mark.parametrize("code", [-1, 16])
def test_code_outside_the_bank_fails(code):
    with pytest.raises(ValueError, match="outside 0 to 15"):
        macro.band_lines(code, 1.8)
    with pytest.raises(ValueError, match="outside 0 to 15"):
        macro.alter_band(code, 1.8)


def test_failed_simulation_raises(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        macro.run(tmp_path, "broken", "broken deck\nr1 a\n.end\n")


def test_trim_pins_hold_the_code():
    lines = macro.trim_lines(20).splitlines()
    assert lines[:5] == [
        "rt0 0 atrim0 1k", "rt1 0 atrim1 1k", "rt2 vdd atrim2 1k", "rt3 0 atrim3 1k", "rt4 vdd atrim4 1k",
    ]
    assert "rcal cal 0 1k" in lines
    assert "rdetclk det_clk 0 1k" in lines


def test_trim_code_bits_are_not_swapped():
    lines = macro.trim_lines(1).splitlines()
    assert lines[0] == "rt0 vdd atrim0 1k"
    assert lines[4] == "rt4 0 atrim4 1k"


@pytest.mark.parametrize("code", [-1, 32])
def test_trim_code_outside_the_tail_fails(code):
    with pytest.raises(ValueError, match="outside 0 to 31"):
        macro.trim_lines(code)


def test_side_by_side_keeps_the_order():
    assert macro.side_by_side([lambda value=value: value * 2 for value in range(9)]) == list(range(0, 18, 2))


def test_side_by_side_passes_a_failure_on():
    def broken():
        raise RuntimeError("ngspice failed on x.sp")

    with pytest.raises(RuntimeError, match="ngspice failed"):
        macro.side_by_side([lambda: 1, broken])


def test_side_by_side_count_follows_the_environment(monkeypatch):
    monkeypatch.setenv("SULTANK_SIDE_BY_SIDE", "2")
    try:
        assert importlib.reload(macro).SIDE_BY_SIDE == 2
    finally:
        monkeypatch.delenv("SULTANK_SIDE_BY_SIDE")
        importlib.reload(macro)
    assert macro.SIDE_BY_SIDE == 4


class Stop(Exception):
    pass


def test_step_limit_reaches_the_transient(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    decks = []

    def capture(workdir, name, text):
        decks.append(text)
        raise Stop

    monkeypatch.setattr(macro, "run", capture)
    for step in (None, 20):
        with pytest.raises(Stop):
            macro.frequencies(tmp_path, "point", "step test", 8, [0.9], 1.8, None, "kick", 25, (15e-9, 25e-9),
                              step_ps=step)
    assert f"tran {macro.STEP_PS}p 25n 0 {macro.STEP_PS}p" in decks[0]
    assert "tran 20p 25n 0 20p" in decks[1]


def test_trim_code_follows_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TRIM_CODE", raising=False)
    assert macro.corner_trim_code() == macro.RESET_TRIM
    monkeypatch.setenv("SIGNOFF_TRIM_CODE", "8")
    assert macro.corner_trim_code() == 8
    monkeypatch.setenv("SIGNOFF_TRIM_CODE", "8.5")
    with pytest.raises(ValueError, match="not a whole code"):
        macro.corner_trim_code()


def test_corner_parameters_close_the_deck(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_TRIM_CODE", "15")
    monkeypatch.setenv("SIGNOFF_INDUCTOR_R", "5.11")
    text = macro.deck("parameters", 8, 0.9, 1.8, None, "kick", "op")
    assert "rt3 vdd atrim3 1k" in text and "rt4 0 atrim4 1k" in text
    body = text.split(".include")[-1]
    assert body.index(".param inductor_r=5.11") > body.index("xdut ")
    assert ".param trim_code=15" in body
    monkeypatch.delenv("SIGNOFF_INDUCTOR_R")
    assert macro.inductor()[1] == pytest.approx(3.77)
    monkeypatch.setenv("SIGNOFF_INDUCTOR_R", "5.11")
    assert macro.inductor()[1] == pytest.approx(5.11)


BIT = re.compile(r"^bt(\d) trim\1 0 v = \(\{(.+)\}\) \* v\(vdd\)$", re.MULTILINE)


@pytest.mark.parametrize("deck", ["main.sp", "startup.sp", "op.sp"])
def test_decks_take_the_trim_pins(deck):
    assert ".include benches/trim_pins.spice" in (macro.ROOT / "benches" / deck).read_text()


def test_trim_pins_spell_every_code():
    text = (macro.ROOT / "benches/trim_pins.spice").read_text()
    assert ".param trim_code=20" in text
    bits = {int(bit): expression for bit, expression in BIT.findall(text)}
    assert sorted(bits) == [0, 1, 2, 3, 4]
    for code in range(32):
        for bit, expression in bits.items():
            value = eval(expression.replace("floor", "math.floor"), {"math": math, "trim_code": code})
            assert value == code >> bit & 1
    for bit in range(5):
        assert f"rt{bit} trim{bit} atrim{bit} 1k" in text
