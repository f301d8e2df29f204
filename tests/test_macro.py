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
