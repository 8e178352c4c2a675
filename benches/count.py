# ----------------------------------------------------------------------------
# count.py    count error and prescaler pull from the count deck
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from osc import measure  # noqa: E402

WINDOWS = 2
ON_SPAN = (-16e-9, -1e-9)
OFF_SPAN = (14e-9, 30e-9)


def count_at(data, at, level):
    """The counter's 12 bits, read as a number at time at."""
    value = 0
    for bit in range(11, -1, -1):
        high = np.interp(at, data["time"], data[f"v(c{bit})"]) > level
        value = 2 * value + int(high)
    return value


def last_edge_before(edges, at):
    earlier = edges[edges < at]
    if len(earlier) == 0:
        raise measure.MeasureError(f"no reference edge before {at * 1e9:.2f} ns")
    return earlier[-1]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR unset: not run by signoff")
    data = measure.read_wrdata(os.path.join(folder, "count.txt"))
    time, tank = data["time"], data["tank"]
    level = 0.5 * float(np.median(data["v(vddh)"]))

    # windows and their readings
    clock = measure.rising_crossings(time, data["v(clk_ref)"], level)
    opens = measure.rising_crossings(time, data["v(window)"], level)
    closes = measure.rising_crossings(time, -data["v(window)"], -level)
    readings = measure.rising_crossings(time, -data["v(ready)"], -level)
    if not len(opens) == len(closes) == len(readings) == WINDOWS:
        raise measure.MeasureError(f"expected {WINDOWS} windows and readings, found "
                                   f"{len(opens)}, {len(closes)} and {len(readings)}")

    # The reference: rising zero crossings of the tank between the clock
    # edges that open and close the window.
    crossings = measure.rising_crossings(time, tank)
    errors = []
    for index in range(WINDOWS):
        start = last_edge_before(clock, opens[index])
        stop = last_edge_before(clock, closes[index])
        cycles = int(np.count_nonzero((crossings > start) & (crossings <= stop)))
        count = count_at(data, readings[index] + 10e-9, level)
        errors.append(count - cycles)
        print(f"count_window{index} = {count}")
        print(f"cycles_window{index} = {cycles}")
    print(f"count_error_cycles = {max(abs(error) for error in errors)}")

    # prescaler pull: the tank just before and after count_en falls
    offs = measure.rising_crossings(time, -data["v(count_en)"], -level)
    if len(offs) != 1:
        raise measure.MeasureError(f"expected one fall of count_en, found {len(offs)}")
    off = offs[0]
    f_on = measure.frequency(time, tank, off + ON_SPAN[0], off + ON_SPAN[1])
    f_off = measure.frequency(time, tank, off + OFF_SPAN[0], off + OFF_SPAN[1])
    if off + OFF_SPAN[1] > time[-1]:
        raise measure.MeasureError("the run ends before the off window")
    print(f"freq_on_mhz = {f_on / 1e6:.3f}")
    print(f"freq_off_mhz = {f_off / 1e6:.3f}")
    print(f"prescaler_pull_pct = {abs(f_off - f_on) / f_off * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"count: {error}", file=sys.stderr)
        sys.exit(1)
