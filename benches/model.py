# ----------------------------------------------------------------------------
# model.py    model bench: bank code, amplitude fit and Leeson estimate
# ----------------------------------------------------------------------------
import json
import os
import sys

sys.path.insert(0, os.getcwd())
from osc import measure, model, spice  # noqa: E402
from osc.model_runs import (OFFSET, TARGET_AMP, TARGET_FREQ, fll_runs, fll_terms,  # noqa: E402
                             frequency_part, loss_part, noise_part, tank_runs)

# The model is judged 2 and 4 codes either side of its fit code, about 15
# and 30 % of amplitude away, where the search's last trials fall.
CHECK_OFFSETS = [-4, -2, 2, 4]

# With the argument fll the bench adds the tank runs against bank, fine and
# tail code (bench model_fll), about 9 min a corner, which the planted bank
# fault's runs of model_frequency do without.
FLL = sys.argv[1:] == ["fll"]


# ----------------------------------------------------------------------------
# Amplitude check and phase noise at the picked bank code
# ----------------------------------------------------------------------------

def main():
    folder, header, netlist = spice.environment()
    temp = float(os.environ["SIGNOFF_TEMP"])
    fit = frequency_part(folder, header, netlist)
    bank = fit["bank"]
    freq = fit["freq_by_code"][bank]

    # tank loss at the picked code, then the amplitude per tail code
    r_diff = loss_part(folder, header, netlist, fit)
    r_side = r_diff / 2
    amp_by_code = [model.amplitude(i, r_side, v, fit["scale"])
                   for i, v in zip(fit["currents"], fit["v_slope"])]
    code = model.calibrated_code(amp_by_code, TARGET_AMP)
    noise = noise_part(folder, header, netlist, fit, code)

    # transistors at tail codes the fit did not use
    checks = [fit["fit_code"] + offset for offset in CHECK_OFFSETS
              if 0 <= fit["fit_code"] + offset < model.CODES]
    runs = tank_runs(folder, header, netlist, bank, checks)
    measured = [amp for _, amp in runs]
    predicted = [amp_by_code[c] for c in checks]
    error, worst = model.worst_error_pct(predicted, measured)

    # frequency against the three codes, for the calibration's model
    fll = {}
    if FLL:
        fll = fll_terms(fll_runs(folder, header, netlist, fit, code, amp_by_code), fit, code)

    # Leeson estimate at the calibrated code
    factor = model.noise_factor(noise, r_diff, temp)
    q = model.loaded_q(r_diff, freq, fit["inductance"])
    power = model.signal_power(amp_by_code[code], r_diff)
    pn = model.leeson(factor, temp, power, freq, q, OFFSET)

    print(f"bank_code = {bank}")
    print(f"freq_pred_mhz = {freq / 1e6:.3f}")
    print(f"freq_half_step_mhz = {fit['half_step'] / 1e6:.3f}")
    print(f"freq_reach = {abs(freq - TARGET_FREQ) / fit['half_step']:.3f}")
    print(f"fit_code = {fit['fit_code']}")
    print(f"fit_freq_mhz = {fit['fit_freq'] / 1e6:.3f}")
    print(f"c_fixed_ff = {fit['c_fixed'] * 1e15:.2f}")
    print(f"eta_scale = {fit['scale']:.4f}")
    print(f"tail_code = {code}")
    print(f"amp_pred_mv = {amp_by_code[code] * 1e3:.2f}")
    print(f"amp_error_pct = {error:.2f}")
    print(f"amp_worst_code = {checks[worst]}")
    print(f"r_p_ohm = {r_side:.1f}")
    print(f"q_loaded = {q:.3f}")
    print(f"noise_factor = {factor:.3f}")
    print(f"pn_dbc = {pn:.2f}")
    if FLL:
        print(f"fll_centre_mhz = {fll['fll_centre'] / 1e6:.3f}")
        print(f"fine_lsb_mhz = {fll['fine_lsb'] / 1e6:.4f}")
        print(f"c_fine_step_ff = {fll['c_fine_step'] * 1e15:.4f}")
        print(f"tail_pull_mhz = {fll['tail_pull'] * fll['fll_centre'] / 1e6:.4f}")
        print(f"prescaler_pull_pct = {abs(fll['prescaler_pull']) * 100:.4f}")
        print(f"bank_model_error_mhz = {fll['bank_model_error'] / 1e6:.4f}")

    record = dict(fit, temp=temp, r_diff=r_diff, amp_by_code=amp_by_code, tail_code=code,
                  check_codes=checks, check_freq=[f for f, _ in runs], check_amp=measured,
                  noise_factor=factor, q=q, pn_dbc=pn, **fll)
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump(record, handle, indent=1, default=float)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, model.ModelError, measure.MeasureError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
