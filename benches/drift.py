# ----------------------------------------------------------------------------
# drift.py    wake-up 10 C either side of the calibration temperature
# ----------------------------------------------------------------------------
import os
import shutil
import sys

sys.path.insert(0, os.getcwd())
from osc import measure, model, spice  # noqa: E402
from osc.model_runs import block_figures, frequency_part, tank_loss  # noqa: E402

DRIFT = 10.0
KICK = 1e-9
FINAL_FROM = 110e-9
FINAL_TO = 150e-9


def header_at(header, folder, temp):
    """Copy of the corner header with its .temp set to temp."""
    with open(header) as handle:
        lines = handle.read().splitlines()
    if sum(line.lower().startswith(".temp") for line in lines) != 1:
        raise spice.SpiceError(f"{header}: expected one .temp line")
    lines = [f".temp {temp:g}" if line.lower().startswith(".temp") else line for line in lines]
    path = os.path.join(folder, f"header_{temp:g}.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def wake_up(folder, header, netlist, bank, code):
    deck = os.path.join("benches", "drift_tank.sp")
    spice.need(spice.run(deck, "drift_tank", {"bank": bank, "code": code},
                         folder, header, netlist), ["drift_runs"], deck)
    data = measure.read_wrdata(os.path.join(folder, "drift_tank.txt"))
    time, tank = data["time"], data["tank"]
    try:
        freq = measure.frequency(time, tank, FINAL_FROM, FINAL_TO)
    except measure.MeasureError:
        return 0.0, None
    final = measure.amplitude(time, tank, FINAL_FROM, FINAL_TO, 1 / freq)
    try:
        startup = measure.startup_time(time, tank, KICK, final, 1 / freq)
    except measure.MeasureError:
        startup = None
    return final, startup


def main():
    folder, header, netlist = spice.environment()
    temp = float(os.environ["SIGNOFF_TEMP"])

    # calibration at the corner's temperature
    fit = frequency_part(folder, header, netlist)
    bank = fit["bank"]
    search = spice.run(os.path.join("benches", "step.sp"), "calibration", {},
                       folder, header, netlist)
    code = int(spice.need(search, ["settled_code"], "step.sp")[0])
    amp_cal, _ = wake_up(folder, header, netlist, bank, code)
    print(f"bank_code = {bank}")
    print(f"calibrated_code = {code}")
    print(f"amp_cal_mv = {amp_cal * 1e3:.2f}")

    # stored code 10 C below and above
    for name, shifted in (("cold", temp - DRIFT), ("hot", temp + DRIFT)):
        sub = os.path.join(folder, name)
        os.makedirs(sub, exist_ok=True)
        shifted_header = header_at(header, sub, shifted)
        blocks = block_figures(sub, shifted_header, netlist)
        r_side = tank_loss(blocks, fit["freq_by_code"][bank]) / 2
        current, v_slope = blocks["currents"][code], blocks["v_slope"][code]
        predicted = model.amplitude(current, r_side, v_slope, fit["scale"])
        margin = model.loop_gain(current, r_side, v_slope)
        final, startup = wake_up(sub, shifted_header, netlist, bank, code)
        shutil.copy(os.path.join(sub, "drift_tank.txt"), os.path.join(folder, f"drift_{name}.txt"))
        print(f"{name}_temp_c = {shifted:g}")
        print(f"{name}_model_amp_mv = {predicted * 1e3:.2f}")
        print(f"{name}_model_margin = {margin:.3f}")
        print(f"{name}_amp_mv = {final * 1e3:.2f}")
        print(f"{name}_restarts = {int(final > 0.5 * amp_cal)}")
        print(f"{name}_startup_ns = {startup * 1e9:.2f}" if startup is not None
              else f"{name}_startup_ns = -1")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, model.ModelError, measure.MeasureError, KeyError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
