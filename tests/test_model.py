import math
from pathlib import Path

import pytest

from sultank import bands, model
from tests.cases import model_logs

CASES = Path(__file__).resolve().parent / "cases"
INDUCTANCE = 3e-9

# Large-signal capacitance of the ideal tank: C_large = SLOPE C + OFFSET
SLOPE = 1.03
OFFSET = 12e-15


def ideal_capacitance(temp, code, vtune):
    return 1.2e-12 + code * 33e-15 + 50e-15 * (vtune - 0.3) + 0.2e-15 * (temp - 27)


def ideal_grid():
    return {(temp, code, vtune): ideal_capacitance(temp, code, vtune)
            for temp in model.GRID_TEMPS for code in model.GRID_BANDS for vtune in model.GRID_VTUNES}


def ideal_hz(capacitance):
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * capacitance))


def fitted_model(slope=SLOPE, offset=OFFSET, temp=27):
    vco = model.Model(INDUCTANCE, ideal_grid())
    transistor = {(code, vtune): ideal_hz(slope * ideal_capacitance(temp, code, vtune) + offset)
                  for code in model.FIT_BANDS for vtune in model.FIT_VTUNES}
    vco.fit_correction(transistor, temp)
    return vco


# IDEAL LC

@pytest.mark.parametrize("code, vtune, temp", [(0, 0.3, -40), (11, 0.95, 50), (15, 1.5, 85), (6, 0.72, 3)])
def test_small_signal_frequency_of_an_ideal_tank(code, vtune, temp):
    vco = model.Model(INDUCTANCE, ideal_grid())
    capacitance = ideal_capacitance(temp, code, vtune)
    assert vco.capacitance(code, vtune, temp) == pytest.approx(capacitance, rel=1e-9)
    assert vco.small_signal_frequency(code, vtune, temp) == pytest.approx(ideal_hz(capacitance), rel=1e-9)


def test_known_frequency_with_the_correction():
    vco = fitted_model()
    capacitance = ideal_capacitance(27, 9, 0.9)  # neither a fit band nor a fit tuning voltage
    assert vco.frequency(9, 0.9, 27) == pytest.approx(ideal_hz(SLOPE * capacitance + OFFSET), rel=1e-9)
    assert vco.correction(9, 0.9, 27) == pytest.approx(math.sqrt(capacitance / (SLOPE * capacitance + OFFSET)))


def test_correction_that_changes_with_tuning():
    vco = model.Model(INDUCTANCE, ideal_grid())
    transistor = {}
    for code in model.FIT_BANDS:
        for vtune in model.FIT_VTUNES:
            slope = 1.02 + 0.01 * vtune
            transistor[code, vtune] = ideal_hz(slope * ideal_capacitance(27, code, vtune))
    vco.fit_correction(transistor, 27)
    assert vco.correction(4, 1.2, 27) == pytest.approx(1.032**-0.5, rel=1e-9)
    assert vco.correction(4, 0.3, 27) == pytest.approx(1.023**-0.5, rel=1e-9)


def test_frequency_falls_by_the_square_root_of_the_capacitance():
    vco = fitted_model(slope=1.0, offset=0.0)
    assert vco.frequency(5, 0.9, 27) == pytest.approx(ideal_hz(ideal_capacitance(27, 5, 0.9)), rel=1e-9)
    wrong = 1 / (2 * math.pi * INDUCTANCE * ideal_capacitance(27, 5, 0.9))
    assert vco.frequency(5, 0.9, 27) != pytest.approx(wrong, rel=0.01)


def test_bits_add_their_own_capacitance():
    grid = ideal_grid()
    for (temp, code, vtune) in grid:
        if code == 8:
            grid[temp, code, vtune] += 5e-15
    vco = model.Model(INDUCTANCE, grid)
    assert vco.capacitance(12, 0.6, 27) == pytest.approx(ideal_capacitance(27, 12, 0.6) + 5e-15, rel=1e-9)
    assert vco.capacitance(7, 0.6, 27) == pytest.approx(ideal_capacitance(27, 7, 0.6), rel=1e-9)


@pytest.mark.parametrize("drop", [(27, 4, 0.7), (-40, 0, 0.3)])
def test_grid_with_a_point_missing_fails(drop):
    grid = ideal_grid()
    del grid[drop]
    with pytest.raises(ValueError, match="grid points"):
        model.Model(INDUCTANCE, grid)


def test_grid_point_off_the_grid_fails():
    grid = ideal_grid()
    grid[27, 3, 0.9] = 1.3e-12
    with pytest.raises(ValueError, match="not on the grid"):
        model.Model(INDUCTANCE, grid)


@pytest.mark.parametrize("value", [math.nan, -1e-12, 0.0])
def test_bad_grid_capacitance_fails(value):
    grid = ideal_grid()
    grid[85, 2, 1.1] = value
    with pytest.raises(ValueError, match="finite and positive"):
        model.Model(INDUCTANCE, grid)


@pytest.mark.parametrize("code, vtune, temp", [(16, 0.9, 27), (-1, 0.9, 27), (3, 0.2, 27), (3, 1.6, 27), (3, 0.9, 90)])
def test_point_outside_the_model_fails(code, vtune, temp):
    with pytest.raises(ValueError):
        fitted_model().frequency(code, vtune, temp)


def test_correction_needs_a_fit():
    with pytest.raises(ValueError, match="not been fitted"):
        model.Model(INDUCTANCE, ideal_grid()).frequency(3, 0.9, 27)


def test_correction_from_one_band_fails():
    vco = model.Model(INDUCTANCE, ideal_grid())
    with pytest.raises(ValueError, match="two bands"):
        vco.fit_correction({(0, vtune): 2.6e9 for vtune in model.FIT_VTUNES}, 27)


def test_correction_with_a_bad_transient_fails():
    transistor = {(code, vtune): 2.5e9 for code in model.FIT_BANDS for vtune in model.FIT_VTUNES}
    transistor[15, 0.6] = math.nan
    with pytest.raises(ValueError, match="finite and positive"):
        model.Model(INDUCTANCE, ideal_grid()).fit_correction(transistor, 27)


# PICKING THE WORST

@pytest.mark.parametrize("pairs", [[(3.0, "a"), (1.0, "b"), (2.0, "c")], [(2.0, "c"), (1.0, "b"), (3.0, "a")]])
def test_pick_either_order(pairs):
    assert model.pick(pairs, "min") == (1.0, "b")
    assert model.pick(pairs, "max") == (3.0, "a")


def test_pick_needs_values_and_a_sense():
    with pytest.raises(ValueError):
        model.pick([], "min")
    with pytest.raises(ValueError):
        model.pick([(1.0, "a")], "least")


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_picks_the_largest_error_either_order(order):
    transistor = {(0, 0.4): 2.6e9, (15, 1.4): 2.2e9, (7, 0.9): 2.44e9}
    model_hz = {(0, 0.4): 2.6e9 * 1.001, (15, 1.4): 2.2e9 * (1 - 0.004), (7, 0.9): 2.44e9 * 1.002}
    points = list(transistor)[::order]
    error, point = model.agreement_pct({p: model_hz[p] for p in points}, {p: transistor[p] for p in points})
    assert error == pytest.approx(0.4)
    assert point == (15, 1.4)


def test_agreement_on_different_points_fails():
    with pytest.raises(ValueError, match="same points"):
        model.agreement_pct({(0, 0.4): 2.6e9}, {(0, 0.9): 2.6e9})


def test_agreement_with_a_missing_transient_fails():
    with pytest.raises(ValueError, match="finite"):
        model.agreement_pct({(0, 0.4): 2.6e9}, {(0, 0.4): math.nan})


@pytest.mark.parametrize("temps", [(-40, 27, 85), (85, 27, -40)])
def test_coverage_picks_the_worst_temperature_either_order(temps):
    vco = fitted_model(slope=1.0, offset=0.0)
    margins = {temp: bands.coverage_margin_hz(*vco.band_edges(temp)) for temp in temps}
    assert len(set(margins.values())) == 3
    margin, temp = vco.coverage_margin_hz(temps)
    assert temp == min(margins, key=margins.get)
    assert margin == min(margins.values())


def test_band_holding_the_carrier():
    vco = fitted_model(slope=1.0, offset=0.0)
    # 1.418 pF resonates 3 nH at 2.44 GHz, 6.2 steps of 33 fF above 1.2 pF plus 30 fF at 0.9 V
    assert vco.band_holding(model.CARRIER_HZ, 27) == 6


# FIT AND AGREEMENT POINTS

def test_fit_and_agreement_points_never_meet():
    fit = [(code, vtune) for code in model.FIT_BANDS for vtune in model.FIT_VTUNES]
    for centre in range(16):
        agreement = [(code, vtune) for code in (0, 15, centre) for vtune in model.AGREEMENT_VTUNES]
        model.check_disjoint(fit, agreement)


def test_points_that_meet_fail():
    with pytest.raises(ValueError, match="meet at"):
        model.check_disjoint([(0, 0.3), (15, 0.9)], [(15, 0.9000000001), (0, 0.4)])


# PHASE NOISE

def test_leeson_worked_by_hand():
    # F 2, 27 C, 1 V peak on 500 ohm is 1 mW, Q 10, 2.44 GHz at 1 MHz: 1.6576e-17 times 122^2
    value = model.leeson(2.0, 27, 1.0, 500, 10)
    assert value == pytest.approx(2.46718e-13, rel=1e-5)
    assert model.dbc(value) == pytest.approx(-126.078, abs=0.001)


def test_leeson_moves_with_amplitude_and_q():
    base = model.leeson(3.0, 27, 1.2, 415, 11)
    assert model.leeson(3.0, 27, 2.4, 415, 11) == pytest.approx(base / 4)
    assert model.leeson(3.0, 27, 1.2, 415, 22) == pytest.approx(base / 4)
    assert model.leeson(6.0, 27, 1.2, 415, 11) == pytest.approx(base * 2)


@pytest.mark.parametrize("arguments", [(0.5, 27, 1, 500, 10), (2, 27, 0, 500, 10), (2, 27, 1, -500, 10),
                                       (2, 27, 1, 500, math.nan)])
def test_leeson_with_bad_inputs_fails(arguments):
    with pytest.raises(ValueError):
        model.leeson(*arguments)


def test_bias_fm_worked_by_hand():
    # 50 MHz/V on 20 nV/rtHz is 1 Hz/rtHz, so 1 / (2 x 1e12) at 1 MHz
    frequency_psd = (50e6) ** 2 * (20e-9) ** 2
    assert model.bias_fm(frequency_psd) == pytest.approx(5e-13, rel=1e-9)
    assert model.dbc(model.bias_fm(frequency_psd)) == pytest.approx(-123.01, abs=0.01)


def test_bias_fm_with_bad_input_fails():
    with pytest.raises(ValueError):
        model.bias_fm(math.inf)


def test_tank_q_from_its_admittance():
    q, parallel_resistance = model.tank_q(complex(1 / 400, 0.01), 2.44e9, INDUCTANCE)
    assert parallel_resistance == pytest.approx(400)
    assert q == pytest.approx(8.69699, rel=1e-5)


def test_active_tank_has_no_q():
    with pytest.raises(ValueError, match="not positive"):
        model.tank_q(complex(-1 / 400, 0.01), 2.44e9, INDUCTANCE)


def test_sensitivities_tell_the_nodes_apart():
    # true gains 10 and 3 Hz/V; the second injection also moves the first node
    steps = [([1.0, 0.0], 10.0), ([0.5, 2.0], 11.0)]
    assert model.sensitivities(steps) == pytest.approx([10.0, 3.0])


@pytest.mark.parametrize("steps", [[([1.0, 2.0], 1.0), ([2.0, 4.0], 2.0)], [([1.0, 0.0], 1.0)],
                                   [([1.0], math.nan)]])
def test_sensitivities_that_cannot_be_solved_fail(steps):
    with pytest.raises(ValueError):
        model.sensitivities(steps)


# SIMULATOR OUTPUT

def read(name):
    return (CASES / name).read_text()


def test_noise_factor_from_a_noise_run():
    totals = model.read_noise(read("model_noise_good.log"), "tank")
    assert totals["xdut.xgm.x26.msky130_fd_pr__pfet_01v8"] == pytest.approx(model_logs.DEVICE)
    assert totals["xdut.xvar.x11.x0.rbody"] == pytest.approx(model_logs.VARACTOR_RESISTOR, rel=1e-6)
    assert model.noise_factor(totals) == pytest.approx(model_logs.NOISE_FACTOR, rel=1e-5)


def test_frequency_noise_from_a_noise_run():
    totals = model.read_noise(read("model_noise_good.log"), "fm")
    assert sum(value**2 for value in totals.values()) == pytest.approx(model_logs.FM_HZ2)
    model.check_resistor_noise(totals, ["xvar", "xtail"])


@pytest.mark.parametrize("path, block", [("xdut.xgm.x3.m", "device"), ("xdut.xbank.x1.x0.rbody", "tank"),
                                         ("xdut.xind.r1", "tank"), ("xdiv.xbias.m", "bench"), ("rtn", "bench")])
def test_noise_blocks(path, block):
    assert model.block_of(path) == block


@pytest.mark.parametrize("label, path", [("onoise.m.xdut.xgm.x26.msky130_fd_pr__pfet_01v8",
                                          "xdut.xgm.x26.msky130_fd_pr__pfet_01v8"),
                                         ("onoise_r.xdut.xind.r1", "xdut.xind.r1"), ("onoise_rtn", "rtn")])
def test_device_paths(label, path):
    assert model.device_path(label) == path


@pytest.mark.parametrize("name, run, message", [
    ("model_noise_missing.log", "fm", "missing"),
    ("model_noise_garbled.log", "tank", "garbled"),
    ("model_noise_not_finite.log", "tank", "finite"),
    ("model_noise_short.log", "tank", "add up"),
])
def test_bad_noise_run_fails(name, run, message):
    with pytest.raises(ValueError, match=message):
        model.read_noise(read(name), run)


def test_empty_noise_log_fails():
    with pytest.raises(ValueError, match="missing"):
        model.read_noise("", "tank")


def test_silent_poly_resistor_fails():
    totals = model.read_noise(read("model_noise_silent_poly.log"), "fm")
    with pytest.raises(ValueError, match="xtail show no noise"):
        model.check_resistor_noise(totals, ["xvar", "xtail"])


def test_tank_without_noise_fails():
    with pytest.raises(ValueError, match="no noise of its own"):
        model.noise_factor({"xdut.xgm.x1.m": 1e-9})


def test_sense_records():
    records = model.read_records(read("model_sense_good.log"), "op", 2)
    assert model.require(records, model_logs.SENSE_KEYS, "op") == [[0.70, 0.32], [0.71, 0.32], [0.69, 0.32]]
    (copy,) = model.require(model.read_records(read("model_sense_good.log"), "copy", 2), ["base"], "copy")
    assert copy == [20.0, -15.0]


@pytest.mark.parametrize("name, tag, message", [
    ("model_sense_missing.log", "ac", "missing"),
    ("model_sense_garbled.log", "op", "garbled"),
    ("model_sense_repeated.log", "ac", "repeated"),
    ("model_sense_not_finite.log", "ac", "garbled|finite"),
])
def test_bad_sense_records_fail(name, tag, message):
    with pytest.raises(ValueError, match=message):
        records = model.read_records(read(name), tag, 2)
        model.require(records, model_logs.SENSE_KEYS, tag)


def test_model_cases_match_their_generator(tmp_path, monkeypatch):
    monkeypatch.setattr(model_logs, "HERE", tmp_path)
    model_logs.main()
    for written in tmp_path.iterdir():
        assert written.read_text() == (CASES / written.name).read_text()


def test_tuning_gain_of_an_ideal_tank():
    vco = fitted_model(slope=1.0, offset=0.0)
    # C rises 50 fF/V, so df/dV = f / (2 C) x 50 fF/V
    capacitance = ideal_capacitance(27, 6, 0.9)
    expected = ideal_hz(capacitance) / (2 * capacitance) * 50e-15
    assert vco.tuning_gain(6, 0.9, 27) == pytest.approx(expected, rel=1e-3)
    assert vco.tuning_gain(6, 0.9, 27, small_signal=True) == pytest.approx(expected, rel=1e-3)


# TEMPERATURE TERM

def ideal_large(temp, code, vtune, slope_t=-3e-5, offset_t=-0.06e-15):
    capacitance = ideal_capacitance(temp, code, vtune)
    return SLOPE * capacitance + OFFSET + (temp - 27) * (slope_t * capacitance + offset_t)


@pytest.mark.parametrize("far", [85, -40])
def test_temperature_term_of_an_ideal_tank(far):
    vco = model.Model(INDUCTANCE, ideal_grid())
    vco.fit_correction({(code, vtune): ideal_hz(ideal_large(27, code, vtune))
                        for code in model.FIT_BANDS for vtune in model.FIT_VTUNES}, 27)
    vco.fit_temperature({point: ideal_hz(ideal_large(far, *point)) for point in model.TEMPERATURE_POINTS}, far)
    other = -40 if far == 85 else 85
    for point in [(9, 0.9), (3, 1.2), (15, 0.4)]:
        for temp in (other, 50, 27):
            assert vco.frequency(*point, temp) == pytest.approx(ideal_hz(ideal_large(temp, *point)), rel=1e-9)


def test_without_the_temperature_term_the_far_end_is_off():
    vco = model.Model(INDUCTANCE, ideal_grid())
    vco.fit_correction({(code, vtune): ideal_hz(ideal_large(27, code, vtune))
                        for code in model.FIT_BANDS for vtune in model.FIT_VTUNES}, 27)
    assert vco.frequency(0, 0.3, 85) != pytest.approx(ideal_hz(ideal_large(85, 0, 0.3)), rel=1e-4)


def test_temperature_term_needs_a_fit_another_temperature_and_two_bands():
    vco = model.Model(INDUCTANCE, ideal_grid())
    far = {point: 2.5e9 for point in model.TEMPERATURE_POINTS}
    with pytest.raises(ValueError, match="correction first"):
        vco.fit_temperature(far, 85)
    vco.fit_correction({(code, vtune): ideal_hz(ideal_large(27, code, vtune))
                        for code in model.FIT_BANDS for vtune in model.FIT_VTUNES}, 27)
    with pytest.raises(ValueError, match="away from"):
        vco.fit_temperature(far, 27)
    with pytest.raises(ValueError, match="two bands"):
        vco.fit_temperature({(0, 0.3): 2.6e9, (0, 1.5): 2.55e9}, 85)


@pytest.mark.parametrize("temp, far", [(-40, 85), (85, -40), (27, -40), (0, 85)])
def test_far_temperature(temp, far):
    assert model.far_temperature(temp) == far


@pytest.mark.parametrize("temps", [(-40, 27, 85), (85, 27, -40)])
def test_overlap_picks_the_worst_temperature_either_order(temps):
    vco = fitted_model(slope=1.0, offset=0.0)
    overlaps = {temp: bands.overlap_pct(*vco.band_edges(temp)) for temp in temps}
    assert len(set(overlaps.values())) == 3
    overlap, temp = vco.overlap_pct(temps)
    assert temp == min(overlaps, key=overlaps.get)
    assert overlap == min(overlaps.values())
