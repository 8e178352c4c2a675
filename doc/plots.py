# ----------------------------------------------------------------------------
# plots.py    datasheet plots from whole, model and sweep runs
# ----------------------------------------------------------------------------
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from osc import measure  # noqa: E402

PERIOD = 1 / 1.5e9


def whole(source, target):
    data = measure.read_wrdata(source)
    time = data["time"] * 1e6
    vddh = float(np.median(data["v(vddh)"]))
    bits = [data[f"v(tail{bit})"] for bit in range(4, -1, -1)]
    code = [measure.code_value(data["time"], bits, vddh / 2, at) for at in data["time"][::50]]
    centres, peaks = measure.envelope(data["time"], data["tank"], PERIOD)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    top.plot(centres * 1e6, peaks * 1e3, color="tab:blue")
    top.set_ylabel("tank peak (mV)")
    top.grid(True, alpha=0.3)
    bottom.step(time[::50], code, where="post", color="tab:red", label="tail code")
    bottom.plot(time, data["v(cal_done)"] / vddh * 31, color="tab:gray", label="cal_done")
    bottom.set_ylabel("tail code")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="center right", fontsize=8)
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def startup(source, target):
    data = measure.read_wrdata(source)
    enable = measure.edges(data["time"], data["v(en)"], float(np.median(data["v(vddh)"])) / 2)[-1]
    keep = (data["time"] > enable - 5e-9) & (data["time"] < enable + 40e-9)
    figure, axis = plt.subplots(figsize=(6.4, 2.6))
    axis.plot((data["time"][keep] - enable) * 1e9, data["tank"][keep] * 1e3, linewidth=0.8)
    axis.set_xlabel("time from en (ns)")
    axis.set_ylabel("tank (mV)")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def model_against_transistors(axis, records, model_key, codes_key, values_key, scale):
    """Model curve over every code and transistor points, one colour a corner."""
    for corner, record in records.items():
        curve = np.array(record[model_key]) * scale
        axis.plot(np.arange(len(curve)), curve, color=COLOURS[corner], label=f"{corner}, model")
        axis.plot(record[codes_key], np.array(record[values_key]) * scale, "o",
                  color=COLOURS[corner], markersize=4, label=f"{corner}, transistors")


def frequency_by_bank(records, target):
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    model_against_transistors(axis, records, "freq_by_code", "bank_codes", "bank_freq", 1e-6)
    axis.axhspan(1491, 1509, color="tab:gray", alpha=0.2)
    axis.set_xlabel("bank code")
    axis.set_ylabel("frequency (MHz)")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def amplitude_by_tail(records, target):
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    model_against_transistors(axis, records, "amp_by_code", "tail_codes", "tail_amp", 1e3)
    axis.axhline(next(iter(records.values()))["target_amp"] * 1e3, color="tab:gray",
                 linestyle="--", linewidth=0.8)
    axis.set_xlabel("tail code")
    axis.set_ylabel("differential peak (mV)")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def phase_noise(models, target):
    offsets = np.logspace(4, 7, 61)
    figure, axis = plt.subplots(figsize=(6.4, 3.0))
    for corner, record in models.items():
        at_1mhz = record["pn_dbc"]
        axis.semilogx(offsets, at_1mhz - 20 * np.log10(offsets / 1e6), color=COLOURS[corner],
                      label=f"{corner} (estimate)")
    axis.axhline(-102, color="tab:gray", linestyle="--", linewidth=0.8)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.legend(fontsize=7)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def load(pattern):
    records = {}
    for corner in CORNERS:
        with open(pattern.format(corner=corner)) as handle:
            records[corner] = json.load(handle)
    return records


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 doc/plots.py WHOLE_TXT SWEEP_JSON_PATTERN MODEL_JSON_PATTERN")
    source = sys.argv[1]
    folder = os.path.join(os.path.dirname(__file__), "plots")
    whole(source, os.path.join(folder, "whole_tt.png"))
    startup(source, os.path.join(folder, "startup_tt.png"))
    sweeps = load(sys.argv[2])
    frequency_by_bank(sweeps, os.path.join(folder, "freq_bank.png"))
    amplitude_by_tail(sweeps, os.path.join(folder, "amp_tail.png"))
    phase_noise(load(sys.argv[3]), os.path.join(folder, "phase_noise.png"))
