# ----------------------------------------------------------------------------
# test_join_fingers.py    known netlists for the finger-joining script
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[2] / "ip" / "join_fingers.py"
spec = importlib.util.spec_from_file_location("join_fingers", SCRIPT)
join_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(join_fingers)

HEAD = ".subckt block out tail nbias vss"
TAIL = ".ends block"


def finger(name, drain, gate, source, ad="0.34p", as_="0.2p", pd="2.68u", ps="1.4u",
           w="1u", l="2u"):
    return (f"{name} {drain} {gate} {source} vss sg13_lv_nmos ad={ad} pd={pd} as={as_} "
            f"ps={ps} w={w} l={l} pre_layout=0")


def run(tmp_path, body, keep="", only=""):
    source = tmp_path / "extracted.spice"
    target = tmp_path / "joined.spice"
    source.write_text("\n".join(["* block", HEAD, *body, TAIL]) + "\n")
    status = join_fingers.main(["--keep", keep, "--only", only, str(source), str(target)])
    if status:
        return status, []
    lines = target.read_text().splitlines()
    return status, [join_fingers.parse_mos(line) for line in lines
                    if join_fingers.parse_mos(line) is not None]


def number(device, key):
    return join_fingers.value(device["params"][key])


# ----------------------------------------------------------------------------
# Joining
# ----------------------------------------------------------------------------

def test_three_fingers_become_one_instance(tmp_path):
    body = [finger(f"X{i}", "out", "nbias", "vss") for i in range(3)]
    status, devices = run(tmp_path, body)
    assert status == 0 and len(devices) == 1
    device = devices[0]
    assert number(device, "w") == pytest.approx(3e-6)
    assert number(device, "ng") == 3
    assert number(device, "l") == pytest.approx(2e-6)
    assert number(device, "ad") == pytest.approx(3 * 0.34e-12)
    assert number(device, "as") == pytest.approx(3 * 0.2e-12)
    assert number(device, "pd") == pytest.approx(3 * 2.68e-6)
    assert number(device, "ps") == pytest.approx(3 * 1.4e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_swapped_finger_adds_to_its_own_side(tmp_path, order):
    # the second finger has drain and source the other way round, so its
    # drain area lies on vss and its source area on out
    body = [finger("X0", "out", "nbias", "vss", ad="1p", as_="2p"),
            finger("X1", "vss", "nbias", "out", ad="5p", as_="7p")][::order]
    status, devices = run(tmp_path, body)
    assert status == 0 and len(devices) == 1
    device = devices[0]
    on_out = number(device, "ad") if device["drain"] == "out" else number(device, "as")
    on_vss = number(device, "as") if device["drain"] == "out" else number(device, "ad")
    assert on_out == pytest.approx(1e-12 + 7e-12)
    assert on_vss == pytest.approx(2e-12 + 5e-12)


def test_device_on_kept_net_stays_apart(tmp_path):
    body = [finger("X0", "tail", "nbias", "vss"), finger("X1", "tail", "nbias", "vss"),
            finger("X2", "out", "nbias", "vss"), finger("X3", "out", "nbias", "vss")]
    status, devices = run(tmp_path, body, keep="tail")
    assert status == 0
    kept = [d for d in devices if d["drain"] == "tail"]
    joined = [d for d in devices if "out" in (d["drain"], d["source"])]
    assert len(kept) == 2 and all("ng" not in d["params"] for d in kept)
    assert len(joined) == 1 and number(joined[0], "ng") == 2


@pytest.mark.parametrize("other", [
    {"w": "2u"},            # another finger width
    {"l": "1u"},            # another length
])
def test_unlike_fingers_stay_apart(tmp_path, other):
    body = [finger("X0", "out", "nbias", "vss"), finger("X1", "out", "nbias", "vss", **other)]
    status, devices = run(tmp_path, body)
    assert status == 0 and len(devices) == 2


def test_other_gate_stays_apart(tmp_path):
    body = [finger("X0", "out", "nbias", "vss"), finger("X1", "out", "tail", "vss")]
    status, devices = run(tmp_path, body)
    assert status == 0 and len(devices) == 2


def test_only_prefixed_blocks_join(tmp_path):
    # fingers of two blocks in one flat netlist, the second's inner net
    # outside the prefixes
    body = [finger(f"X{i}", "xdac_d4", "nbias", "vss") for i in range(3)]
    body += [finger(f"Y{i}", "xdet_sink", "nbias", "vss") for i in range(2)]
    status, devices = run(tmp_path, body, only="xdac_ xbuf_")
    assert status == 0 and len(devices) == 3
    joined = [device for device in devices if "xdac_d4" in (device["drain"], device["source"])]
    assert len(joined) == 1 and number(joined[0], "ng") == 3
    assert sum("xdet_sink" in (device["drain"], device["source"]) for device in devices) == 2


def test_other_lines_unchanged(tmp_path):
    body = [finger("X0", "out", "nbias", "vss"), "Cw0 out vss 1.5e-15",
            "X9 out vss cap_cmim l=18u w=18u", finger("X1", "out", "nbias", "vss")]
    status, _ = run(tmp_path, body)
    text = (tmp_path / "joined.spice").read_text()
    assert status == 0
    assert "Cw0 out vss 1.5e-15" in text and "X9 out vss cap_cmim l=18u w=18u" in text


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    assert join_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


@pytest.mark.parametrize("body", [
    ["X0 out nbias vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.2p ps=1.4u w=1u l=2u garbled"],
    ["X0 out nbias vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.2p ps=1.4u l=2u"],
    ["X0 out nbias vss vss sg13_lv_nmos ad=0.3x4p pd=2.68u as=0.2p ps=1.4u w=1u l=2u",
     "X1 out nbias vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.2p ps=1.4u w=1u l=2u"],
    ["Cw0 out vss 1.5e-15"],
])
def test_garbled_netlist_fails(tmp_path, body):
    status, _ = run(tmp_path, body)
    assert status == 1


def test_netlist_without_subcircuit_fails(tmp_path):
    source = tmp_path / "extracted.spice"
    source.write_text(finger("X0", "out", "nbias", "vss") + "\n")
    assert join_fingers.main([str(source), str(tmp_path / "out.spice")]) == 1


def test_kept_net_missing_fails(tmp_path):
    status, _ = run(tmp_path, [finger("X0", "out", "nbias", "vss")], keep="tank_p")
    assert status == 1
