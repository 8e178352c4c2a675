# ----------------------------------------------------------------------------
# write_dac.py    types out the tail DAC unit array
# ----------------------------------------------------------------------------
# The drawn array matches only a schematic of the same units, so this script
# writes ip/osc_tail_dac.spice from the sizes below. Edit the sizes here and run it
# again (python3 ip/write_dac.py).
import os

FOLDER = os.path.dirname(os.path.abspath(__file__))

# ----------------------------------------------------------------------------
# Tail DAC
# ----------------------------------------------------------------------------
DAC_UNIT = "sg13_lv_nmos  w=1u    l=2u    ng=1"
DIODE_UNITS = 4
BASE_UNITS = 35
LSB_UNITS = 3
DAC_SWITCHES = {
    "base": "w=20u   l=0.13u ng=4",
    4: "w=16u   l=0.13u ng=4",
    3: "w=8u    l=0.13u ng=2",
    2: "w=4u    l=0.13u ng=1",
    1: "w=2u    l=0.13u ng=1",
    0: "w=1u    l=0.13u ng=1",
}

def banner(name, text):
    rule = "* " + "-" * 76
    return [rule, f"* {name}    {text}", rule,
            "* Typed out by ip/write_dac.py, which holds the sizes.", ""]


def dac_lines():
    lines = banner("osc_tail_dac.spice", "5-bit binary tail current DAC with base")
    lines.append(".subckt osc_tail_dac tail iref nbias sw4 sw3 sw2 sw1 sw0 sw_base vss")
    lines += [
        "",
        "* iref diode, four units, RF filter on nbias",
        "* Each unit carries 2.5 uA at IC near 5 (gm/ID near 11), because the",
        "* diode's error moves the detector threshold and is not calibrated out.",
    ]
    for index in range(DIODE_UNITS):
        lines.append(f"XD{index:<3d}  iref   nbias   vss    vss  {DAC_UNIT}")
    lines += [
        "XRF     iref   nbias   vss         rsil          w=1u    l=40u",
        "XCF     nbias  vss                cap_cmim      w=20u   l=20u",
        "",
        f"* base, {BASE_UNITS} units, 87.5 uA",
        "* below the least current needed, cold with fast passives",
    ]
    for index in range(BASE_UNITS):
        lines.append(f"XB{index:<3d}  db     nbias   vss    vss  {DAC_UNIT}")
    lines.append(f"XSB     tail   sw_base db     vss  sg13_lv_nmos  {DAC_SWITCHES['base']}")
    for bit in range(4, -1, -1):
        units = LSB_UNITS << bit
        lines += ["", f"* bit {bit}, {units} units, {2.5 * units:g} uA"]
        for index in range(units):
            lines.append(f"X{bit}U{index:<3d} d{bit}     nbias   vss    vss  {DAC_UNIT}")
        lines.append(f"XS{bit}     tail   sw{bit}     d{bit}     vss  "
                     f"sg13_lv_nmos  {DAC_SWITCHES[bit]}")
    lines += ["", ".ends osc_tail_dac", ""]
    return lines


def main():
    with open(os.path.join(FOLDER, "osc_tail_dac.spice"), "w") as handle:
        handle.write("\n".join(dac_lines()))


if __name__ == "__main__":
    main()
