# ----------------------------------------------------------------------------
# crossings.py    writes doc/crossings.rst from a make crossings run
# ----------------------------------------------------------------------------
import os
import re
import sys
import textwrap

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

CROSSINGS = ["ss_cold_bcs", "tt_cold_bcs", "ff_cold_bcs", "ff_hot_low", "ff_hot_wcs",
             "ss_hot_wcs", "tt_core_high", "tt_core_low"]

# figures kept in the record, by bench
FIGURES = [
    ("core", "startup_margin", "Start-up margin at 185 uA"),
    ("dac", "i_base_ua", "DAC current, code 0 (uA)"),
    ("dac", "i_full_ua", "DAC current, code 31 (uA)"),
    ("dac", "step_max_pct", "Largest DAC step (%)"),
    ("bank", "c_step_max_ff", "Largest bank step (fF)"),
    ("bank", "q_min", "Bank Q, lowest"),
    ("buffer", "gain", "Buffer gain"),
    ("buffer", "current_rise_pct", "Buffer current rise (%)"),
    ("detector", "trip_mv", "Detector trip, sine bench (mV)"),
    ("comparator", "decide_pos", "Comparator +1 mV right"),
    ("comparator", "decide_neg", "Comparator -1 mV right"),
    ("comparator", "delay_ps", "Comparator delay (ps)"),
    ("trip", "trip_mv", "Loop trip (mV)"),
    ("range", "amp_code0_mv", "Amplitude at code 0 (mV)"),
    ("range", "above_code0", "Above target at code 0"),
    ("range", "above_code29", "Above target at code 29"),
    ("step", "settled_code", "Step bench: settled code"),
    ("step", "amp_step_pct", "Step bench: amplitude step (%)"),
    ("tuning", "bank_code", "Tuning bench, tail code 14: bank code"),
    ("tuning", "freq_mhz", "Tuning bench: frequency (MHz)"),
    ("tuning", "error_over_half_step", "Tuning bench: error over half a step"),
    ("model", "bank_code", "Model: bank code"),
    ("model", "freq_pred_mhz", "Model: frequency (MHz)"),
    ("model", "freq_reach", "Model: error over half a step"),
    ("model", "tail_code", "Model: calibrated code"),
    ("model", "amp_error_pct", "Model: amplitude error (%)"),
    ("model", "pn_dbc", "Model: phase noise, estimate (dBc/Hz)"),
    ("whole", "bank_code", "Whole: bank code, model's"),
    ("whole", "freq_pred_mhz", "Whole: model's frequency (MHz)"),
    ("whole", "freq_mhz", "Whole: frequency (MHz)"),
    ("whole", "settled_amp_mv", "Whole: amplitude before disable (mV)"),
    ("whole", "amp_mv", "Whole: amplitude (mV)"),
    ("whole", "tail_code", "Whole: tail code"),
    ("whole", "startup_ns", "Whole: start-up (ns)"),
    ("whole", "settle_cycles", "Whole: settle (cycles)"),
    ("whole", "power_uw", "Whole: power (uW)"),
    ("whole", "lo_mv", "Whole: LO (mV)"),
]

LINE = re.compile(r"^(\w+) (\w+): (.*)$")


def read(path, crossing):
    """Figures of one crossing's log, by bench, and the lines that report failures."""
    figures, failures = {}, []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            match = LINE.match(line)
            if match and match.group(2) == crossing:
                bench = match.group(1)
                if "run failed" in line or "Error:" in line or "had not finished" in line:
                    failures.append(line)
                    continue
                for item in match.group(3).split(", "):
                    name, _, value = item.partition("=")
                    figures[(bench, name.strip())] = value.strip()
            elif line.startswith("row ") and " missed" in line:
                failures.append(f"{crossing}: {line}")
    return figures, failures


def main(folder, run_name):
    tables, missing, failures = {}, [], []
    for crossing in CROSSINGS:
        path = os.path.join(folder, f"{crossing}.txt")
        if not os.path.exists(path):
            missing.append(crossing)
            continue
        tables[crossing], found = read(path, crossing)
        failures += found
    if missing:
        raise SystemExit(f"crossings.py: no log for {', '.join(missing)} in {folder}")

    width = max(len(label) for _, _, label in FIGURES)
    column = 12
    rule = "=" * width + "  " + "  ".join(["=" * column] * len(CROSSINGS))
    lines = [
        "Crossings",
        "=========",
        "",
    ] + textwrap.wrap(
        "Every block bench and ``whole`` ran once at each crossing of the "
        "specification's ranges below, on the six extracted blocks. The figures are "
        f"from {run_name}, and this page is written from its logs by doc/crossings.py. "
        "``whole`` runs at the bank code that the model's frequency part picks in the "
        "same run. signoff sim words a row of this configuration, whose kind is "
        "models, as met or missed 'on the schematic'; the cells it simulated were "
        "the extracted netlists of the six blocks (their run folders' cells.spice).",
        72) + [
        "",
        "1. Crossings",
        "------------",
        "",
        "The crossings are defined in signoff/crossings.toml and listed below.",
        "",
        "================  =======  ======  =========  ========  ========",
        "Crossing          Process  Temp C  vdd, vddh  rsil      cap_cmim",
        "================  =======  ======  =========  ========  ========",
        "ss_cold_bcs       ss       -20     0.72, 1.08 bcs       bcs",
        "tt_cold_bcs       tt       -20     0.8, 1.2   bcs       bcs",
        "ff_cold_bcs       ff       -20     0.88, 1.32 bcs       bcs",
        "ff_hot_low        ff       85      0.72, 1.08 bcs       bcs",
        "ff_hot_wcs        ff       85      0.88, 1.32 wcs       wcs",
        "ss_hot_wcs        ss       85      0.72, 1.08 wcs       wcs",
        "tt_core_high      tt       27      0.88, 1.08 typical   typical",
        "tt_core_low       tt       27      0.72, 1.32 typical   typical",
        "================  =======  ======  =========  ========  ========",
        "",
        "2. Figures",
        "----------",
        "",
        "The figures of each crossing are given below. A dash marks a figure that",
        "its run did not print. The tuning bench holds the tail at code 14; the",
        "model fits its tank at the tail code that it predicts, so the two part",
        "where the search ends far from code 14, at -20 C and at 85 C with",
        "wcs passives.",
        "",
        rule,
        "Figure".ljust(width) + "  " + "  ".join(name[:column].ljust(column) for name in CROSSINGS),
        rule,
    ]
    for bench, name, label in FIGURES:
        cells = []
        for crossing in CROSSINGS:
            value = tables[crossing].get((bench, name), "-")
            try:
                value = f"{float(value):.5g}"
            except ValueError:
                pass
            cells.append(value.ljust(column))
        lines.append(label.ljust(width) + "  " + "  ".join(cells))
    lines += [rule, "", "3. Failures", "-----------", ""]
    if failures:
        lines.append("The runs reported the failures below. A missed row makes its")
        lines.append("bench's run fail, so the failed run follows the row it missed.")
        lines.append("")
        lines += [f"- {line}" for line in failures]
    else:
        lines.append("No run reported a failure.")
    lines += ["", ".. include:: crossings_fll.rst", ""]
    with open(os.path.join(ROOT, "doc", "crossings.rst"), "w") as handle:
        handle.write("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 doc/crossings.py FOLDER 'RUN NAME'")
    main(sys.argv[1], sys.argv[2])
