# ----------------------------------------------------------------------------
# sweep.py    model curves against tank runs, for the datasheet plots
# ----------------------------------------------------------------------------
import json
import os
import sys

sys.path.insert(0, os.getcwd())
from osc import measure, model, spice  # noqa: E402
from osc.model_runs import (TARGET_AMP, fit_run, frequency_part, loss_part,  # noqa: E402
                             tank_runs)

BANK_CODES = [0, 4, 8, 12, 16, 20, 24, 28, 31]
TAIL_CODES = list(range(0, 32, 2))


def main():
    folder, header, netlist = spice.environment()
    fit = frequency_part(folder, header, netlist)
    bank, code = fit["bank"], fit["fit_code"]

    # frequency against bank code at the fit's tail code, at the fit's step
    bank_freq = []
    for other in BANK_CODES:
        freq, _ = fit_run(folder, header, netlist, other, code)
        bank_freq.append(freq)

    # amplitude against tail code at the picked bank code
    r_diff = loss_part(folder, header, netlist, fit)
    amp_by_code = [model.amplitude(i, r_diff / 2, v, fit["scale"])
                   for i, v in zip(fit["currents"], fit["v_slope"])]
    runs = tank_runs(folder, header, netlist, bank, TAIL_CODES)
    record = dict(fit, r_diff=r_diff, amp_by_code=amp_by_code, bank_codes=BANK_CODES, bank_freq=bank_freq, tail_codes=TAIL_CODES,
                  tail_amp=[amp for _, amp in runs], tail_freq=[freq for freq, _ in runs],
                  target_amp=TARGET_AMP)
    with open(os.path.join(folder, "sweep.json"), "w") as handle:
        json.dump(record, handle, indent=1, default=float)
    print(f"sweep_bank_runs = {len(bank_freq)}")
    print(f"sweep_tail_runs = {len(runs)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, model.ModelError, measure.MeasureError, KeyError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        sys.exit(1)
