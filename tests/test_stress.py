# Bootstrap switch device voltage tests

import re
from pathlib import Path

import numpy as np
import pytest

from latskew.stress import main, measure, node_columns, switch_devices

ROOT = Path(__file__).parents[1]

SWITCH = """* two-device switch
.subckt bootstrap_switch vin vout trk trkb vdd vss
XA top gate vin vss sg13_lv_nmos w=1u l=0.13u ; comment
XB gate trk
+ vdd vdd sg13_lv_pmos w=1u l=0.13u
XC top bottom cap_cmim w=1u l=1u
.ends bootstrap_switch
"""
MAPPING = {"vin": "inp", "vout": "out", "trk": "trk", "trkb": "trkb", "vdd": "vdd", "vss": None}


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def write_wave(tmp_path, columns, step=1e-9):
    names = ["time", *columns]
    rows = np.column_stack([np.arange(len(next(iter(columns.values())))) * step, *columns.values()])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"
    return write(tmp_path, "stress.txt", text)


def measure_pair(tmp_path, columns):
    switch = write(tmp_path, "pair.spice", SWITCH)
    ports, devices = switch_devices(switch)
    assert [device[0] for device in devices] == ["XA", "XB"]
    assert ports[0] == "vin"
    return measure(write_wave(tmp_path, columns), switch=switch, mapping=MAPPING, inner="x.", start=0)


def quiet(top, gate, vin, trk=(0.0, 0.0, 0.0), vdd=(1.2, 1.2, 1.2)):
    return {"v(x.top)": top, "v(x.gate)": gate, "v(inp)": vin, "v(trk)": trk, "v(vdd)": vdd}


def test_known_answer_names_pair_and_time(tmp_path):
    # XA at 2 ns: Vgs 0.1 V, Vgd 1.3 V, Vds 1.2 V; XB stays at 1.2 V
    worst = measure_pair(tmp_path, quiet(top=(0.9, 0.9, 1.5), gate=(0.5, 0.5, 0.2), vin=(0.3, 0.3, 0.3)))
    assert worst["volts"] == pytest.approx(1.3)
    assert (worst["device"], worst["pair"]) == ("XA", "gate-drain")
    assert worst["time"] == pytest.approx(2e-9)


def test_ground_port_reads_zero(tmp_path):
    # vss has no column and reads 0 V: Vgs 1.0 V, Vgd 1.3 V, Vds 0.3 V at 1 ns
    switch = write(tmp_path, "ground.spice", ".subckt bootstrap_switch vin vout trk trkb vdd vss\n"
                   "XD bottom trkb vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    wave = write_wave(tmp_path, {"v(x.bottom)": (0.2, -0.3, 0.1), "v(trkb)": (0.0, 1.0, 0.0)})
    worst = measure(wave, switch=switch, mapping=MAPPING, inner="x.", start=0)
    assert worst["volts"] == pytest.approx(1.3)
    assert (worst["device"], worst["pair"]) == ("XD", "gate-drain")
    assert worst["time"] == pytest.approx(1e-9)


@pytest.mark.parametrize("larger", ["XA", "XB"])
def test_picks_larger_device_in_either_order(tmp_path, larger):
    # XA's drain to source against XB's gate to source, 1.25 V and 1.30 V in either order
    high, low = 1.30, 1.25
    top = 0.3 + (high if larger == "XA" else low)
    trk = 1.2 - (low if larger == "XA" else high)
    worst = measure_pair(tmp_path, quiet(top=(top, 0.3, 0.3), gate=(0.3, 0.3, 0.3), vin=(0.3, 0.3, 0.3), trk=(trk, trk, trk)))
    assert worst["device"] == larger
    assert worst["volts"] == pytest.approx(high)


def test_real_switch_parses_and_function_deck_saves_its_nodes():
    ports, devices = switch_devices()
    assert ports == ["vin", "vout", "trk", "trkb", "vdd", "vss"]
    names = {device[0] for device in devices}
    assert {"XMS", "XMT", "XMC", "XMN", "XMD1"} <= names
    assert "XCB" not in names
    lines = (ROOT / "benches" / "function.sp").read_text().lower().splitlines()
    saved = set(re.findall(r"v\([^)]+\)", " ".join(line for line in lines if line.startswith(".save"))))
    written = set(re.findall(r"v\([^)]+\)", " ".join(line for line in lines if line.startswith("wrdata stress.txt"))))
    needed = {column for column in node_columns(ports, devices).values() if column is not None}
    assert needed <= saved, f"function.sp does not save {sorted(needed - saved)}"
    assert needed <= written, f"function.sp does not write {sorted(needed - written)}"


@pytest.mark.parametrize(
    "switch",
    [
        "* none\n.subckt other a b\nXA a b a b sg13_lv_nmos\n.ends\n",
        "* open\n.subckt bootstrap_switch vin vout trk trkb vdd vss\nXA top gate vin vss sg13_lv_nmos\n",
        "* short\n.subckt bootstrap_switch vin vout trk trkb vdd vss\nXA top gate sg13_lv_nmos\n.ends\n",
        "* empty\n.subckt bootstrap_switch vin vout trk trkb vdd vss\nXC top bottom cap_cmim\n.ends\n",
    ],
    ids=["no subcircuit", "no ends", "three terminals", "no transistor"],
)
def test_rejects_garbled_switch(tmp_path, switch):
    with pytest.raises(ValueError):
        switch_devices(write(tmp_path, "pair.spice", switch))


def test_rejects_missing_port_and_column(tmp_path):
    ports, devices = switch_devices(write(tmp_path, "pair.spice", SWITCH))
    with pytest.raises(ValueError):
        node_columns(ports, devices, {name: node for name, node in MAPPING.items() if name != "trk"})
    columns = quiet(top=(1, 1, 1), gate=(1, 1, 1), vin=(1, 1, 1))
    del columns["v(x.gate)"]
    with pytest.raises(ValueError):
        measure_pair(tmp_path, columns)


def test_main_fails_on_missing_or_garbled_file(tmp_path, capsys):
    assert main([str(tmp_path / "absent.txt")]) == 1
    assert main([str(write(tmp_path, "bad.txt", " time v(inp)\n 0 0.3\n 1e-9 x\n"))]) == 1
    assert main([]) == 2
    assert "device_voltage_max_v" not in capsys.readouterr().out


def test_main_skips_start_and_prints_figure(tmp_path, capsys):
    # 1.6 V at 0 ns falls before the first 20 ns, which every run discards
    ports, devices = switch_devices()
    columns = {column: (0.0, 0.0, 0.0) for column in node_columns(ports, devices).values() if column is not None}
    columns["v(xdut.xcore.xsap_gate)"] = (1.6, 0.0, 1.5)
    assert main([str(write_wave(tmp_path, columns, step=20e-9))]) == 0
    assert "device_voltage_max_v = 1.5\n" in capsys.readouterr().out


def test_rejects_run_shorter_than_start(tmp_path):
    ports, devices = switch_devices()
    columns = {column: (0.0, 0.0, 0.0) for column in node_columns(ports, devices).values() if column is not None}
    with pytest.raises(ValueError):
        measure(write_wave(tmp_path, columns, step=5e-9))
