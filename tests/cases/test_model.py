# ----------------------------------------------------------------------------
# test_model.py    known answers of the oscillator model
# ----------------------------------------------------------------------------
import math
import os

import numpy as np
import pytest

from osc import model, spice

# ----------------------------------------------------------------------------
# Frequency
# ----------------------------------------------------------------------------

def test_resonance_of_known_lc():
    # 10 nH with 1.126 pF: 1 / (2 pi sqrt(1.126e-20)) = 1.49986 GHz
    assert model.resonance(10e-9, 1.126e-12) == pytest.approx(1.49986e9, rel=1e-5)


def test_resonance_catches_factor_of_two():
    assert model.resonance(20e-9, 1.126e-12) == pytest.approx(1.49986e9 / math.sqrt(2), rel=1e-5)


def test_bank_capacitance_adds_set_bits():
    bits = [1e-15, 2e-15, 4e-15, 8e-15, 16e-15]
    # code 21 sets bits 0, 2 and 4
    assert model.bank_capacitance(21, 100e-15, bits) == pytest.approx(121e-15)
    assert model.bank_capacitance(0, 100e-15, bits) == pytest.approx(100e-15)
    with pytest.raises(model.ModelError):
        model.bank_capacitance(32, 100e-15, bits)


def test_fixed_capacitance_returns_what_made_the_frequency():
    bits = [8e-15, 16e-15, 31e-15, 62e-15, 123e-15]
    freq = model.resonance(10e-9, 455e-15 + model.bank_capacitance(16, 548e-15, bits))
    assert model.fit_fixed_capacitance(freq, 10e-9, 16, 548e-15, bits) == pytest.approx(455e-15)


def test_fixed_capacitance_must_be_positive():
    with pytest.raises(model.ModelError):
        model.fit_fixed_capacitance(3e9, 10e-9, 31, 548e-15, [100e-15] * 5)


def test_pick_takes_nearest_in_either_order():
    assert model.pick_bank_code([1520e6, 1503e6, 1498e6, 1480e6], 1500e6) == 2
    assert model.pick_bank_code([1480e6, 1498e6, 1503e6, 1520e6], 1500e6) == 1


def test_pick_fails_on_garbled_frequencies():
    with pytest.raises(model.ModelError):
        model.pick_bank_code([1500e6, float("nan")], 1500e6)
    with pytest.raises(model.ModelError):
        model.pick_bank_code([], 1500e6)


def test_half_step_takes_larger_neighbour():
    assert model.half_step([1510e6, 1504e6, 1500e6, 1490e6], 2) == pytest.approx(5e6)
    assert model.half_step([1510e6, 1504e6, 1500e6, 1490e6], 0) == pytest.approx(3e6)


# ----------------------------------------------------------------------------
# Amplitude
# ----------------------------------------------------------------------------

def test_switching_fundamental_limits():
    assert model.switching_fundamental(1e-3) / 1e-3 == pytest.approx(1.0, rel=1e-5)
    assert model.switching_fundamental(1e3) == pytest.approx(4 / math.pi, rel=1e-3)


def test_switching_fundamental_against_a_plain_sum():
    angle = (np.arange(200000) + 0.5) * math.pi / 200000
    expected = 2 / math.pi * np.sum(np.tanh(1.5 * np.cos(angle)) * np.cos(angle)) * math.pi / 200000
    assert model.switching_fundamental(1.5) == pytest.approx(expected, rel=1e-5)


def test_amplitude_tends_to_current_switching():
    # far above start-up the pair switches fully: A = (4 / pi) k I R_p
    value = model.amplitude(200e-6, 1000.0, 1e-4, 1.3)
    assert value == pytest.approx(4 / math.pi * 1.3 * 200e-6 * 1000.0, rel=2e-3)


def test_loop_gain_known_answer():
    # I R_p / 2 V_s = 90 uA x 1 kOhm / 100 mV
    assert model.loop_gain(90e-6, 1000.0, 0.05) == pytest.approx(0.9)


def test_amplitude_is_zero_below_start_up():
    # I R_p / 2 V_s = 0.9
    assert model.amplitude(90e-6, 1000.0, 0.05, 1.3) == 0.0


def test_amplitude_solves_its_equation():
    value = model.amplitude(160e-6, 920.0, 0.047, 1.3)
    right = 4 / math.pi * model.efficiency(value, 0.047, 1.3) * 160e-6 * 920.0
    assert value == pytest.approx(right, rel=1e-6)


def test_scale_fit_recovers_known_scale():
    value = model.amplitude(160e-6, 920.0, 0.047, 1.25)
    assert model.fit_scale(value, 160e-6, 920.0, 0.047) == pytest.approx(1.25, rel=1e-6)


def test_scale_fit_refuses_an_unreachable_amplitude():
    with pytest.raises(model.ModelError):
        model.fit_scale(5.0, 160e-6, 920.0, 0.047)


def test_slope_voltage_and_its_sign():
    # g = -I / (4 V_s): 160 uA and -0.889 mS give 45 mV
    assert model.slope_voltage(160e-6, -160e-6 / (4 * 0.045)) == pytest.approx(0.045)
    with pytest.raises(model.ModelError):
        model.slope_voltage(160e-6, 160e-6 / (4 * 0.045))


def test_calibrated_code_is_lowest_at_target():
    assert model.calibrated_code([0.1, 0.15, 0.19, 0.21, 0.25], 0.193) == 3
    assert model.calibrated_code([0.1, 0.15], 0.193) == 1


def test_worst_error_in_either_order():
    assert model.worst_error_pct([1.05, 0.90], [1.0, 1.0]) == (pytest.approx(10.0), 1)
    assert model.worst_error_pct([0.90, 1.05], [1.0, 1.0]) == (pytest.approx(10.0), 0)
    with pytest.raises(model.ModelError):
        model.worst_error_pct([1.0], [1.0, 1.0])


# ----------------------------------------------------------------------------
# Phase noise
# ----------------------------------------------------------------------------

def test_leeson_worked_by_hand():
    # F = 2, 300.15 K, P_s = 10 uW: 2 F k T / P_s = 1.6576e-15, -147.805 dB;
    # f0 / (2 Q df) = 1.5e9 / (2 x 10 x 1e6) = 75, +37.501 dB: -110.304 dBc/Hz
    assert model.leeson(2.0, 27.0, 1e-5, 1.5e9, 10.0, 1e6) == pytest.approx(-110.304, abs=2e-3)


def test_leeson_catches_factor_of_two():
    base = model.leeson(2.0, 27.0, 1e-5, 1.5e9, 10.0, 1e6)
    assert model.leeson(4.0, 27.0, 1e-5, 1.5e9, 10.0, 1e6) - base == pytest.approx(3.0103, abs=1e-3)
    assert model.leeson(2.0, 27.0, 1e-5, 1.5e9, 20.0, 1e6) - base == pytest.approx(-6.0206, abs=1e-3)


def test_noise_factor_of_bare_loss_is_one():
    density = math.sqrt(4 * model.BOLTZMANN * 300.15 / 1842.0)
    assert model.noise_factor(density, 1842.0, 27.0) == pytest.approx(1.0)
    assert model.noise_factor(math.sqrt(2) * density, 1842.0, 27.0) == pytest.approx(2.0)


def test_power_and_q():
    # 200 mV across 1842 Ohm: 0.04 / 3684 = 10.86 uW
    assert model.signal_power(0.2, 1842.0) == pytest.approx(10.858e-6, rel=1e-3)
    # 1842 / (2 pi 1.5 GHz x 20 nH) = 9.772
    assert model.loaded_q(1842.0, 1.5e9, 10e-9) == pytest.approx(9.772, rel=1e-3)


def test_negative_inputs_fail():
    with pytest.raises(model.ModelError):
        model.leeson(-1.0, 27.0, 1e-5, 1.5e9, 10.0, 1e6)
    with pytest.raises(model.ModelError):
        model.resonance(10e-9, -1e-12)


# ----------------------------------------------------------------------------
# Deck runs
# ----------------------------------------------------------------------------

def test_figures_parse_and_garbled_line_fails():
    assert spice.parse_figures("bank_code = 16\nnoise = 4.4E-12\n", "log") == {
        "bank_code": 16.0, "noise": 4.4e-12}
    with pytest.raises(spice.SpiceError):
        spice.parse_figures("r_diff = 18x2\n", "log")


def test_missing_or_nan_figure_fails():
    with pytest.raises(spice.SpiceError):
        spice.need({"a": 1.0}, ["a", "b"], "deck")
    with pytest.raises(spice.SpiceError):
        spice.need({"a": float("nan")}, ["a"], "deck")


def test_assemble_sets_parameters_and_root(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include $ROOT/x.inc\ntran 20p {span}\n")
    (tmp_path / "x.inc").write_text("R1 a $ROOT 1k\n")
    text = spice.assemble(str(deck), str(tmp_path), "h.spice", "n.spice",
                          {"bank": 16, "span": "70n"})
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert ".param bank = 16" in lines
    assert not any(".param span" in line for line in lines)
    assert "tran 20p 70n" in lines
    assert f"R1 a {tmp_path} 1k" in lines


def test_assemble_fails_without_title_or_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("\nR1 a 0 1k\n")
    with pytest.raises(spice.SpiceError):
        spice.assemble(str(deck), str(tmp_path), "h", "n", {})
    deck.write_text("* title\n.include $ROOT/missing.inc\n")
    with pytest.raises(spice.SpiceError):
        spice.assemble(str(deck), str(tmp_path), "h", "n", {})


def test_environment_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SpiceError):
        spice.environment()
    monkeypatch.setenv("SIGNOFF_DIR", os.getcwd())
    monkeypatch.setenv("SIGNOFF_HEADER", "/nonexistent/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/nonexistent/cells.spice")
    with pytest.raises(spice.SpiceError):
        spice.environment()
