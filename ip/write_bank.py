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
MIM_UNIT    = "cap_cmim      w=2.6u    l=2.6u"
SWITCH_UNIT = "sg13_lv_nmos  w=1.5u    l=0.13u"
PULL_DOWN   = "sg13_lv_nmos  w=1.5u    l=0.13u"
PULL_UP     = "sg13_lv_pmos  w=0.15u   l=2u"
FIXED_PAIRS = 10
BITS        = 5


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
    lines = ["", f"* bit {bit}, {1 << bit} units a side"]
    for index in range(1 << bit):
        unit = f"{bit}U{index}"
        lines += [
            f"XC{bit}P{index:<4d}tank_p  a{bit}                      {MIM_UNIT}",
            f"XC{bit}N{index:<4d}tank_n  b{bit}                      {MIM_UNIT}",
            f"XS{unit:<6s}a{bit}      bank{bit}   b{bit}      vss     {SWITCH_UNIT}",
            f"XDA{unit:<5s}a{bit}      bank{bit}   vss     vss     {PULL_DOWN}",
            f"XDB{unit:<5s}b{bit}      bank{bit}   vss     vss     {PULL_DOWN}",
            f"XUA{unit:<5s}a{bit}      bank{bit}   vdd     vdd     {PULL_UP}",
            f"XUB{unit:<5s}b{bit}      bank{bit}   vdd     vdd     {PULL_UP}",
        ]
    return lines


def bank_lines():
    lines = banner("osc_cap_bank.spice", "5-bit binary MIM bank across the tank")
    lines += [".subckt osc_cap_bank tank_p tank_n bank4 bank3 bank2 bank1 bank0 vdd vss", ""]
    lines += fixed_lines()
    lines += [
        "",
        "* switched units",
        "* Every unit carries its own switch and pulls, so each bit sees the same",
        "* parasitic per unit. With one pull pair and one multi-finger switch per",
        "* bit, the small bits carried more parasitic per unit, and the step from",
        "* 15 to 16 was 1.6 LSB.",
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
