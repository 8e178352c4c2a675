# ----------------------------------------------------------------------------
# model_runs.py    block and tank runs that set the model's parameters
# ----------------------------------------------------------------------------
import os

import numpy as np

from osc import measure, model, spice

TARGET_FREQ = 1500e6
OFFSET = 1e6
FIT_BANK = 16
# The search stops at the loop's trip, 185 to 190 mV with det_en high; the
# tank rises 3 % when det_en falls, so the calibrated code is the lowest
# whose amplitude with det_en low reaches 187.5 x 1.03 mV.
TARGET_AMP = 0.1875 * 1.03
# Scale k that places the one fit run, before k is fitted there. The fitted
# k lies from 1.29 to 1.35 at the corners, and a code either way moves the
# fitted frequency by under 1 MHz.
PRIOR_SCALE = 1.3
LOSS_FREQS = np.linspace(1.2e9, 1.9e9, 71)

# Tank runs. The trapezoidal rule reads an LC low by about (w h)^2 / 12, so
# the amplitude checks take 20 ps and every run whose frequency is used takes
# 5 ps, where halving the step moves the tank's frequency by about 0.2 MHz
# (whole prints both readings).
# The fine runs are short, because a kick near the final amplitude leaves
# the frequency within 0.02 MHz of its settled value after 4 ns.
COARSE_STEP = 20e-12
FINE_STEP = 5e-12
TANK_SPAN = 60e-9
READ_FROM = 30e-9
FIT_SPAN = 30e-9
FIT_FROM = 12e-9
WINDOW_SPAN = 16e-9
WINDOW_FROM = 4e-9
KICK = 4.2e-3
KICK_AMP = 0.19


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def block_figures(folder, header, netlist):
    deck = os.path.join("benches", "model_blocks.sp")
    figures = spice.run(deck, "blocks", {"bank": FIT_BANK}, folder, header, netlist)
    names = ["c_bank0"] + [f"c_bit{bit}" for bit in range(model.BITS)]
    capacitances = spice.need(figures, names, deck)
    inductance, = spice.need(figures, ["inductance"], deck)
    r_diff = spice.need(figures, [f"r_diff_{index}" for index in range(len(LOSS_FREQS))], deck)
    deck = os.path.join("benches", "model_dac.sp")
    figures = spice.run(deck, "dac", {}, folder, header, netlist)
    currents = spice.need(figures, [f"i_code_{code}" for code in range(model.CODES)], deck)
    conductances = spice.need(figures, [f"g_code_{code}" for code in range(model.CODES)], deck)
    return {
        "c_bank0": capacitances[0],
        "c_bits": capacitances[1:],
        "inductance": inductance,
        "r_diff_fit": r_diff,
        "loss_freqs": list(LOSS_FREQS),
        "currents": currents,
        "v_slope": [model.slope_voltage(i, g) for i, g in zip(currents, conductances)],
    }


def tank_runs(folder, header, netlist, bank, codes, step=COARSE_STEP, span=TANK_SPAN,
              read_from=READ_FROM, amp=KICK_AMP):
    """Frequency and differential amplitude of the loaded tank at each tail code.

    Each run is kicked to about amp and read from read_from to span.
    """
    deck = os.path.join("benches", "model_tank.sp")
    tag = f"bank{bank}_{step * 1e12:g}ps"
    params = {"bank": bank, "codes": " ".join(str(code) for code in codes),
              "step": f"{step * 1e12:g}p", "span": f"{span * 1e9:g}n",
              "kick": f"{KICK * amp / KICK_AMP * 1e3:.4f}m"}
    figures = spice.run(deck, f"tank_{tag}", params, folder, header, netlist)
    if spice.need(figures, ["tank_runs"], deck)[0] != len(codes):
        raise spice.SpiceError(f"{deck}: ran {figures['tank_runs']} of {len(codes)} codes")
    results = []
    for code in codes:
        raw = os.path.join(folder, f"tank_code{code}")
        data = measure.read_wrdata(raw)
        time, tank = data["time"], data["tank"]
        freq = measure.frequency(time, tank, read_from, span)
        results.append((freq, measure.amplitude(time, tank, read_from, span, 1 / freq)))
        os.replace(raw, os.path.join(folder, f"tank_{tag}_code{code}.txt"))
    return results


def fit_run(folder, header, netlist, bank, code):
    """Frequency and amplitude of one tank run at the fine step, kicked to the target."""
    (freq, amp), = tank_runs(folder, header, netlist, bank, [code], FINE_STEP, FIT_SPAN,
                             FIT_FROM, TARGET_AMP)
    return freq, amp


def tank_loss(blocks, freq):
    """R_diff of the fit bank's tank at freq, from the AC run's grid."""
    freqs = blocks["loss_freqs"]
    if not freqs[0] <= freq <= freqs[-1]:
        raise model.ModelError(f"{freq / 1e6:.1f} MHz lies outside the tank's loss run")
    return float(np.interp(freq, freqs, blocks["r_diff_fit"]))


# ----------------------------------------------------------------------------
# Frequency part
# ----------------------------------------------------------------------------

def frequency_part(folder, header, netlist):
    """Fits C_fixed and k from one tank run at the fine step and picks the bank code."""
    blocks = block_figures(folder, header, netlist)
    r_side = tank_loss(blocks, TARGET_FREQ) / 2
    prior = [model.amplitude(i, r_side, v, PRIOR_SCALE)
             for i, v in zip(blocks["currents"], blocks["v_slope"])]
    fit_code = model.calibrated_code(prior, TARGET_AMP)
    fit_freq, fit_amp = fit_run(folder, header, netlist, FIT_BANK, fit_code)

    c_fixed = model.fit_fixed_capacitance(fit_freq, blocks["inductance"], FIT_BANK,
                                          blocks["c_bank0"], blocks["c_bits"])
    freq_by_code = model.frequencies(blocks["inductance"], c_fixed, blocks["c_bank0"],
                                     blocks["c_bits"])
    bank = model.pick_bank_code(freq_by_code, TARGET_FREQ)
    scale = model.fit_scale(fit_amp, blocks["currents"][fit_code],
                            tank_loss(blocks, fit_freq) / 2, blocks["v_slope"][fit_code])
    blocks.update({
        "fit_code": fit_code, "fit_freq": fit_freq, "fit_amp": fit_amp,
        "c_fixed": c_fixed, "freq_by_code": list(freq_by_code), "bank": bank,
        "half_step": model.half_step(freq_by_code, bank), "scale": scale,
    })
    return blocks


def loss_part(folder, header, netlist, fit):
    """R_diff of the idle tank at the picked bank code and its frequency."""
    deck = os.path.join("benches", "model_loss.sp")
    params = {"bank": fit["bank"], "freq": fit["freq_by_code"][fit["bank"]]}
    figures = spice.run(deck, "loss", params, folder, header, netlist)
    return spice.need(figures, ["r_diff"], deck)[0]


def noise_part(folder, header, netlist, fit, code):
    """Input noise of the tank biased at code, 1 MHz either side of f0."""
    deck = os.path.join("benches", "model_noise.sp")
    freq = fit["freq_by_code"][fit["bank"]]
    params = {"bank": fit["bank"], "code": code,
              "fbelow": freq - OFFSET, "fabove": freq + OFFSET}
    figures = spice.run(deck, "noise", params, folder, header, netlist)
    return spice.need(figures, ["noise_biased"], deck)[0]


def settled_window(folder, header, netlist, bank, code, amp):
    """Frequency of the tank at bank and code, kicked to amp, at the fine step and half of it."""
    readings = {}
    for step in (FINE_STEP, FINE_STEP / 2):
        (freq, _), = tank_runs(folder, header, netlist, bank, [code], step, WINDOW_SPAN,
                               WINDOW_FROM, amp)
        readings[step] = freq
    return readings[FINE_STEP], readings[FINE_STEP / 2]


# ----------------------------------------------------------------------------
# Frequency calibration part
# ----------------------------------------------------------------------------
# Two codes either side of the calibrated bank, fine and tail codes, each a
# kicked tank run at the fine step, and one run with the prescaler on.
FLL_OFFSETS = [-2, -1, 1, 2]
FINE_MIDDLE = 32


def fll_runs(folder, header, netlist, fit, code, amp_by_code):
    """Tank frequency against bank, fine and tail code around the calibrated codes."""
    bank = fit["bank"]
    settings = [(bank, FINE_MIDDLE, code, 0)]
    settings += [(bank + step, FINE_MIDDLE, code, 0) for step in FLL_OFFSETS
                 if 0 <= bank + step < 2 ** model.BITS]
    settings += [(bank, FINE_MIDDLE + step, code, 0) for step in FLL_OFFSETS]
    settings += [(bank, FINE_MIDDLE, code + step, 0) for step in FLL_OFFSETS
                 if 0 <= code + step < model.CODES]
    settings += [(bank, FINE_MIDDLE, code, 1)]
    kicks = [KICK * max(amp_by_code[tail], 0.05) / KICK_AMP for _, _, tail, _ in settings]
    deck = os.path.join("benches", "model_fll.sp")
    params = {"runs": " ".join(str(index) for index in range(len(settings))),
              "banks": " ".join(str(s[0]) for s in settings),
              "fines": " ".join(str(s[1]) for s in settings),
              "tails": " ".join(str(s[2]) for s in settings),
              "counts": " ".join(str(s[3]) for s in settings),
              "kicks": " ".join(f"{kick * 1e3:.4f}m" for kick in kicks),
              "step": f"{FINE_STEP * 1e12:g}p", "span": f"{WINDOW_SPAN * 1e9:g}n"}
    figures = spice.run(deck, "fll", params, folder, header, netlist)
    if spice.need(figures, ["fll_runs"], deck)[0] != len(settings):
        raise spice.SpiceError(f"{deck}: ran {figures['fll_runs']} of {len(settings)} settings")
    runs = []
    for index, setting in enumerate(settings):
        raw = os.path.join(folder, f"fll_run{index}")
        data = measure.read_wrdata(raw)
        freq = measure.frequency(data["time"], data["tank"], WINDOW_FROM, WINDOW_SPAN)
        runs.append((setting, freq))
        os.replace(raw, os.path.join(folder, f"fll_run{index}.txt"))
    return runs


def fll_terms(runs, fit, code):
    """Fine step capacitance, tail pull, prescaler pull and the bank model's error."""
    (bank, _, _, _), centre = runs[0]
    inductance = fit["inductance"]

    def capacitance(freq):
        return 1.0 / ((2 * np.pi * freq) ** 2 * inductance)

    fine = [(s[1] - FINE_MIDDLE, capacitance(f)) for s, f in runs
            if s[0] == bank and s[2] == code and s[3] == 0]
    tail = [(s[2] - code, f / centre - 1.0) for s, f in runs
            if s[0] == bank and s[1] == FINE_MIDDLE and s[3] == 0]
    c_fine_step = float(np.polyfit(*zip(*fine), 1)[0])
    tail_pull = float(np.polyfit(*zip(*tail), 1)[0])
    counting = [f for s, f in runs if s[3] == 1]
    prescaler_pull = 1.0 - counting[0] / centre

    # The model's bank steps against the runs, each taken relative to the
    # calibrated code's run, so that the fit's offset cancels.
    model_freq = fit["freq_by_code"]
    bank_errors = [abs(f / centre - model_freq[s[0]] / model_freq[bank]) * centre for s, f in runs
                   if s[0] != bank and s[3] == 0]
    fine_lsb = c_fine_step / (2 * capacitance(centre)) * centre
    return {"fll_centre": centre, "c_fine_step": c_fine_step, "fine_lsb": fine_lsb,
            "tail_pull": tail_pull, "prescaler_pull": prescaler_pull,
            "bank_model_error": max(bank_errors), "fll_runs": [[*s, f] for s, f in runs]}
