# Device voltages of the bootstrap switch

import sys
from pathlib import Path

import numpy as np

from latskew.held import START
from latskew.waveform import read_wrdata

SWITCH = Path(__file__).resolve().parents[1] / "circuit" / "bootstrap_switch.spice"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PAIRS = (("gate", "source"), ("gate", "drain"), ("drain", "source"))

# Channel A's positive switch in the benches, as the extracted core names its nets. A port mapped
# to None is the bench's ground.
PORTS = {"vin": "inp", "vout": "xdut.sap", "trk": "xdut.xcore.trka", "trkb": "xdut.xcore.trkba", "vdd": "vdd", "vss": None}
INNER = "xdut.xcore.xsap_"


def switch_devices(path=SWITCH, name="bootstrap_switch"):
    """The subcircuit's ports and its transistors as (device, drain, gate, source)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error

    # Join continuation lines and drop comments
    text = text.replace("\n+", " ")
    lines = [line.split(";")[0].split() for line in text.splitlines()]
    lines = [words for words in lines if words and not words[0].startswith("*")]

    ports = None
    devices = []
    inside = False
    for words in lines:
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            inside, ports = True, words[2:]
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) < 2:
                raise ValueError(f"{path}: {words[0]} has no model")
            if nets[-1] not in MOS_MODELS:
                continue
            if len(nets) != 5:
                raise ValueError(f"{path}: {words[0]} has {len(nets) - 1} terminals, expected 4")
            drain, gate, source = nets[:3]
            devices.append((words[0], drain, gate, source))
    if ports is None:
        raise ValueError(f"{path}: no subcircuit {name}")
    if inside:
        raise ValueError(f"{path}: subcircuit {name} has no .ends")
    if not devices:
        raise ValueError(f"{path}: no transistors in {name}")
    return ports, devices


def node_columns(ports, devices, mapping=PORTS, inner=INNER):
    """The wrdata column of every net that a device touches, None for ground."""
    columns = {}
    for _, *nets in devices:
        for net in nets:
            if net in ports:
                if net not in mapping:
                    raise ValueError(f"port {net} has no node in the bench")
                node = mapping[net]
            else:
                node = inner + net
            columns[net] = None if node is None else f"v({node})"
    return columns


def largest_voltage(data, devices, columns, start=START):
    """The largest |Vgs|, |Vgd| or |Vds| over every device from start on, with where it was found.

    Like the held samples, it skips the start from the operating point.
    """
    time = np.asarray(data["time"])
    kept = time >= start
    if kept.sum() < 2:
        raise ValueError(f"the run ends before {1e9 * start:g} ns")
    time = time[kept]
    zero = np.zeros_like(time)
    worst = None
    for device, drain, gate, source in devices:
        level = {}
        for role, net in (("drain", drain), ("gate", gate), ("source", source)):
            column = columns[net]
            if column is not None and column not in data:
                raise ValueError(f"no column {column} for the {role} of {device}")
            level[role] = zero if column is None else np.asarray(data[column])[kept]
        for first, second in PAIRS:
            difference = np.abs(level[first] - level[second])
            index = int(np.argmax(difference))
            if worst is None or difference[index] > worst["volts"]:
                worst = {"volts": float(difference[index]), "time": float(time[index]), "device": device, "pair": f"{first}-{second}"}
    return worst


def measure(path, switch=SWITCH, mapping=PORTS, inner=INNER, start=START):
    """The largest device voltage of one switch in a wrdata file of its nodes."""
    ports, devices = switch_devices(switch)
    columns = node_columns(ports, devices, mapping, inner)
    names = sorted({column for column in columns.values() if column is not None})
    return largest_voltage(read_wrdata(path, names), devices, columns, start)


def report(worst):
    return (f"largest device voltage {worst['volts']:.4f} V, {worst['pair']} of {worst['device']}"
            f" at {1e9 * worst['time']:.3f} ns")


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m latskew.stress STRESS_FILE", file=sys.stderr)
        return 2
    try:
        worst = measure(arguments[0])
    except ValueError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"stress: {report(worst)}")
    print(f"device_voltage_max_v = {worst['volts']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
