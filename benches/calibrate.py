# ----------------------------------------------------------------------------
# calibrate.py    recorded run of the amplitude and bank searches
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from osc import measure, model, spice  # noqa: E402
from osc.model_runs import TARGET_AMP, TARGET_FREQ, frequency_part, settled_window  # noqa: E402

# The bank search ends near 4.0 us; the run stops a little after.
STOP = "4.2u"
COUNT_HZ = 20e6 / 8


def main():
    folder, header, netlist = spice.environment()
    fit = frequency_part(folder, header, netlist)
    preset = fit["bank"]
    print(f"model_bank_code = {preset}")
    spice.run(os.path.join("benches", "calibrate.sp"), "calibrate",
              {"preset": preset, "tstop": STOP}, folder, header, netlist)

    data = measure.read_wrdata(os.path.join(folder, "calibrate.txt"))
    time = data["time"]
    level = 0.5 * float(np.median(data["v(vddh)"]))

    # det_en rises for each amplitude search; the second rise ends the bank search
    rises = measure.rising_crossings(time, data["v(xtop.det_en)"], level)
    if len(rises) < 2:
        raise measure.MeasureError(f"det_en rose {len(rises)} times: the bank search did not end")
    end = rises[1] - 1e-9
    bank = measure.code_value(time, [data[f"v(bank_out{bit})"] for bit in range(4, -1, -1)],
                              level, end)
    tail = measure.code_value(time, [data[f"v(tail{bit})"] for bit in range(4, -1, -1)],
                              level, end)
    print(f"bank_search_end_ns = {end * 1e9:.1f}")
    print(f"bank_found = {bank}")
    print(f"tail_first = {tail}")

    # the tank at the codes found, fine code 32, read at 5 and 2.5 ps
    fine, half = settled_window(folder, header, netlist, bank, tail, TARGET_AMP)
    step = max(abs(fit["freq_by_code"][bank] - fit["freq_by_code"][neighbour])
               for neighbour in (bank - 1, bank + 1) if 0 <= neighbour < 2 ** model.BITS)
    print(f"freq_found_mhz = {half / 1e6:.3f}")
    print(f"freq_found_fine_mhz = {fine / 1e6:.3f}")
    print(f"bank_residual_mhz = {abs(half - TARGET_FREQ) / 1e6:.3f}")
    print(f"bank_residual_ratio = {abs(half - TARGET_FREQ) / (0.5 * step + COUNT_HZ):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, model.ModelError, measure.MeasureError, KeyError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        sys.exit(1)
