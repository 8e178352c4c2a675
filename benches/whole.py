# ----------------------------------------------------------------------------
# whole.py    whole oscillator at the model's bank code
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from osc import measure, model, spice  # noqa: E402
from osc.model_runs import frequency_part, settled_window  # noqa: E402

REFERENCE_PERIOD = 50e-9
SETTLED_SPAN = 60e-9
FINAL_SPAN = 100e-9  # the deck's last 100 ns, 220 ns after the wake-up
COLD_CORNER = "tt"


def nominal_corner(header):
    """Corner name of a run without mismatch, None for a sample."""
    with open(header) as handle:
        text = handle.read()
    first = text.splitlines()[0] if text else ""
    if "_mismatch" in text or not first.startswith("* "):
        return None
    return first[2:].strip()


def logic_levels(data):
    """Half of vddh, the logic threshold, and the tail read-back bits, MSB first."""
    level = 0.5 * float(np.median(data["v(vddh)"]))
    return level, [data[f"v(tail{bit})"] for bit in range(4, -1, -1)]


def figures(folder):
    data = measure.read_wrdata(os.path.join(folder, "whole.txt"))
    time = data["time"]
    level, code_bits = logic_levels(data)

    # reset and enable edges
    release = measure.rising_crossings(time, data["v(rst_n)"], level)
    enable = measure.edges(time, data["v(en)"], level)
    if len(release) != 1 or len(enable) != 3:
        raise measure.MeasureError("expected one reset release and en rising, falling, rising")
    disable, wake = enable[1], enable[2]

    # settled amplitude before the disable
    tank = data["tank"]
    period = 1 / measure.frequency(time, tank, disable - SETTLED_SPAN, disable)
    settled = measure.amplitude(time, tank, disable - SETTLED_SPAN, disable, period)

    # final window
    start, stop = time[-1] - FINAL_SPAN, time[-1]
    freq = measure.frequency(time, tank, start, stop)
    amp = measure.amplitude(time, tank, start, stop, 1 / freq)
    lo = measure.amplitude(time, data["lo"], start, stop, 1 / freq)
    power = measure.average_power(
        time, [(data["v(vdd)"], data["idd"]), (data["v(vddh)"], data["iddh"])], start, stop)

    # current into the iref pin, the bias block's own, and the pin's voltage
    iref = {name: measure.average(time, data[column], start, stop)
            for name, column in (("iref", "iref_in"), ("iref_own", "iref_own"),
                                 ("iref_v", "v(iref)"))}

    startup = measure.startup_time(time, tank, wake, settled, period)
    settle = measure.settle_cycles(time, data["v(clk_ref)"], release[0], code_bits, level)
    code = measure.code_value(time, code_bits, level, stop)
    done = measure.code_value(time, [data["v(cal_done)"]], level, stop)

    return {"freq": freq, "amp": amp, "settled": settled, "lo": lo, "power": power,
            "startup": startup, "settle": settle, "code": code, "done": done, **iref}


def cold_code(folder):
    data = measure.read_wrdata(os.path.join(folder, "whole.txt"))
    level, code_bits = logic_levels(data)
    done = measure.code_value(data["time"], [data["v(cal_done)"]], level, data["time"][-1])
    if done != 1:
        raise measure.MeasureError("the search from a cold bias did not end")
    return measure.code_value(data["time"], code_bits, level, data["time"][-1])


def main():
    folder, header, netlist = spice.environment()
    fit = frequency_part(folder, header, netlist)
    bank = fit["bank"]
    print(f"bank_code = {bank}")
    print(f"freq_pred_mhz = {fit['freq_by_code'][bank] / 1e6:.3f}")
    spice.run(os.path.join("benches", "whole.sp"), "whole", {"bank": bank, "cold": 0},
              folder, header, netlist)
    result = figures(folder)

    # The deck's 20 ps step reads the tank 0.3 % low, so the frequency is
    # read again on the settled tank at the calibrated codes, at the fine
    # step and at half of it. No frequency row takes mismatch samples, so a
    # sample skips it.
    corner = nominal_corner(header)
    if corner is not None:
        fine, half = settled_window(folder, header, netlist, bank, result["code"], result["amp"])
        print(f"freq_mhz = {half / 1e6:.3f}")
        print(f"freq_fine_mhz = {fine / 1e6:.3f}")
        print(f"freq_halving_mhz = {abs(half - fine) / 1e6:.3f}")
    print(f"freq_coarse_mhz = {result['freq'] / 1e6:.3f}")
    print(f"amp_mv = {result['amp'] * 1e3:.2f}")
    print(f"settled_amp_mv = {result['settled'] * 1e3:.2f}")
    print(f"lo_mv = {result['lo'] * 1e3:.2f}")
    print(f"power_uw = {result['power'] * 1e6:.2f}")
    print(f"startup_ns = {result['startup'] * 1e9:.2f}")
    print(f"settle_cycles = {result['settle']}")
    print(f"tail_code = {result['code']}")
    print(f"cal_done = {result['done']}")
    print(f"iref_ua = {result['iref'] * 1e6:.3f}")
    print(f"iref_own_ua = {result['iref_own'] * 1e6:.3f}")
    print(f"iref_delivered_pct = {100 * result['iref'] / result['iref_own']:.1f}")
    print(f"iref_pin_v = {result['iref_v']:.3f}")

    # At the typical corner's nominal die the search runs once more from
    # nbias at 0 V, the IP leaving power-down at the reset release.
    if corner == COLD_CORNER:
        spice.run(os.path.join("benches", "whole.sp"), "whole_cold", {"bank": bank, "cold": 1},
                  folder, header, netlist)
        cold = cold_code(folder)
        print(f"cold_tail_code = {cold}")
        print(f"cold_code_difference = {abs(cold - result['code'])}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, model.ModelError, measure.MeasureError, KeyError) as error:
        print(f"whole: {error}", file=sys.stderr)
        sys.exit(1)
