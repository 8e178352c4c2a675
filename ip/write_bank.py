# ----------------------------------------------------------------------------
# write_bank.py    types out the capacitor bank unit array
# ----------------------------------------------------------------------------
# The drawn array matches only a schematic of the same units, so this script
# writes ip/osc_cap_bank.spice from the sizes below. Edit the sizes here and run it
# again (python3 ip/write_bank.py).
import os

FOLDER = os.path.dirname(os.path.abspath(__file__))

# ----------------------------------------------------------------------------
# Capacitor bank
# ----------------------------------------------------------------------------
MIM_UNIT    = "cap_cmim      w=2.68u   l=2.68u"
FIXED_PAIRS = 8
BITS        = 5

# widths per unit (um)
SWITCH_UNIT = 1.5
PULL_UNIT   = 0.15


def banner(name, text):
    rule = "* " + "-" * 76
    return [rule, f"* {name}    {text}", rule,
            "* Typed out by ip/write_bank.py, which holds the sizes.", ""]


def fixed_lines():
    lines = [f"* fixed part, {2 * FIXED_PAIRS} units across the tank",
             "* Half of the units face each way, so both tank nodes carry the same",
             "* bottom-plate load."]
    for index in range(FIXED_PAIRS):
        lines.append(f"XCX{index:<4d} tank_p  tank_n                  {MIM_UNIT}")
    for index in range(FIXED_PAIRS):
        lines.append(f"XCY{index:<4d} tank_n  tank_p                  {MIM_UNIT}")
    return lines


def bit_lines(bit):
    units = 1 << bit
    switch = f"sg13_lv_nmos  w={SWITCH_UNIT * units:g}u".ljust(24) + "l=0.13u"
    pull_up = f"sg13_lv_pmos  w={PULL_UNIT * units:g}u".ljust(24) + "l=2u"
    plural = "s" if units > 1 else ""
    lines = ["", f"* bit {bit}, {units} unit{plural} a side"]
    for index in range(units):
        lines += [
            f"XC{bit}P{index:<4d}tank_p  a{bit}                      {MIM_UNIT}",
            f"XC{bit}N{index:<4d}tank_n  b{bit}                      {MIM_UNIT}",
        ]
    lines += [
        f"XS{bit}     a{bit}      bank{bit}   b{bit}      vss     {switch}",
        f"XDA{bit}    a{bit}      bank{bit}   vss     vss     {switch}",
        f"XDB{bit}    b{bit}      bank{bit}   vss     vss     {switch}",
        f"XUA{bit}    a{bit}      bank{bit}   vdd     vdd     {pull_up}",
        f"XUB{bit}    b{bit}      bank{bit}   vdd     vdd     {pull_up}",
    ]
    return lines


def bank_lines():
    lines = banner("osc_cap_bank.spice", "5-bit binary MIM bank across the tank")
    lines += [".subckt osc_cap_bank tank_p tank_n bank4 bank3 bank2 bank1 bank0 vdd vss", ""]
    lines += fixed_lines()
    lines += [
        "",
        "* switched units",
        "* Each bit has one switch and a pull-down and a pull-up on each side, every",
        "* one a single finger whose width grows with the bit's unit count, so that",
        "* each bit sees the same parasitic per unit. Pulls of one size for every bit",
        "* gave the small bits more parasitic per unit, and the step from 15 to 16",
        "* was 1.6 LSB.",
        "* The pull-downs share the switch's diffusions in the layout, so they take",
        "* its width. The pull-ups are long and narrow because a stronger one loads",
        "* the off node through its channel and lowers the bank's Q at low codes.",
    ]
    for bit in range(BITS - 1, -1, -1):
        lines += bit_lines(bit)
    lines += ["", ".ends osc_cap_bank", ""]
    return lines


def main():
    with open(os.path.join(FOLDER, "osc_cap_bank.spice"), "w") as handle:
        handle.write("\n".join(bank_lines()))


if __name__ == "__main__":
    main()
