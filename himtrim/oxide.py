"""Gate-oxide stress over a run"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from himtrim.measure import MeasureError
from himtrim.waves import summary_line

FRAME = 7.5e-9
CHANNEL_ON_V = 0.3
PAIRS = (("gate to source", 1, 2), ("gate to drain", 1, 0), ("gate to bulk", 1, 3))

# Model types of MOS devices
# Compact models that ngspice loads through OSDI appear as N instances. Any other
# N instance is an error, so that a new device type is never passed over unseen.
MOS_MODELS = {"psp103va", "pspnqs103va", "psp102va", "bsim4va", "bsimcmg", "bsimbulk"}
BUILT_IN_MOS = {"nmos", "pmos"}


def read_listing(path):
    """MOS devices of an ngspice 'listing expand' file, as {name: (drain, gate, source, bulk)}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    models, instances = {}, []
    with path.open(errors="replace") as handle:
        for line in handle:
            text = line.strip()
            if " : " in text and text.split(" : ", 1)[0].strip().isdigit():
                text = text.split(" : ", 1)[1].strip()
            words = text.split()
            if not words:
                continue
            first = words[0].lower()
            if first == ".model" and len(words) >= 3:
                models[words[1].lower()] = words[2].split("(")[0].lower()
            elif first[0] in "mn" and len(words) >= 6:
                instances.append(words)
    devices = {}
    for words in instances:
        name = words[0].lower()
        model = words[5].lower()
        kind = models.get(model)
        if name[0] == "m":
            if kind is not None and kind not in BUILT_IN_MOS | MOS_MODELS:
                raise MeasureError(f"{name}: model {model} of type {kind} is not a MOS model")
        elif kind is None:
            raise MeasureError(f"{name}: model {model} is not in the listing")
        elif kind not in MOS_MODELS:
            raise MeasureError(f"{name}: device of model type {kind} is not known to the oxide check")
        devices[name] = tuple(node.lower() for node in words[1:5])
    if not devices:
        raise MeasureError(f"{path}: no MOS device found")
    return devices


def read_raw(path):
    """Time and node voltages of an ngspice binary raw file, as (time, {node: values})."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not an ngspice binary raw file")
    header = blob[:marker].decode(errors="replace").splitlines()
    fields, names = {}, []
    for index, line in enumerate(header):
        if line.startswith("Variables:"):
            for entry in header[index + 1:]:
                parts = entry.split()
                if len(parts) >= 3:
                    names.append((parts[1].lower(), parts[2].lower()))
            break
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", "").lower():
        raise MeasureError(f"{path}: complex data, not a transient")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks its variable or point count") from None
    if len(names) != count or count < 2 or names[0][0] != "time":
        raise MeasureError(f"{path}: {len(names)} variables listed for {count}, or no time first")
    payload = blob[marker + len(b"Binary:\n"):]
    if points < 2 or len(payload) != 8 * count * points:
        raise MeasureError(f"{path}: {len(payload) / 8:g} values for {count} variables at {points} points")
    data = np.frombuffer(payload, dtype="<f8")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    voltages = {}
    for index, (name, kind) in enumerate(names[1:], start=1):
        if kind != "voltage":
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        voltages[name] = data[:, index]
    return time, voltages


def node_voltage(voltages, node, device, points):
    if node in ("0", "gnd"):
        return np.zeros(points)
    if node not in voltages:
        raise MeasureError(f"{device}: node {node} is not in the run's record")
    return voltages[node]


def polarity(device):
    """+1 for an NMOS, -1 for a PMOS, from the kit's device name."""
    last = device.rsplit(".", 1)[-1]
    if "nmos" in last:
        return 1
    if "pmos" in last:
        return -1
    raise MeasureError(f"{device}: neither an NMOS nor a PMOS by name")


def oxide_stress(devices, time, voltages, start=None, stop=None):
    """Worst gate voltage of each device and terminal pair, as {device: {pair: (volts, time)}}.

    Gate to bulk counts only while the device has no channel. An inversion layer holds
    the oxide at the gate-to-channel voltage, which gate to source and gate to drain bound,
    and leaves the rest of the gate-to-bulk voltage across the depletion region below it.
    """
    keep = np.ones(time.size, dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if np.count_nonzero(keep) < 2:
        raise MeasureError("fewer than two points in the window")
    stress = {}
    for device, nodes in devices.items():
        sign = polarity(device)
        waves = [node_voltage(voltages, node, device, time.size)[keep] for node in nodes]
        drain, gate, source, _ = waves
        channel = sign * (gate - np.where(sign * drain < sign * source, drain, source)) > CHANNEL_ON_V
        stress[device] = {}
        for pair, first, other in PAIRS:
            across = np.abs(waves[first] - waves[other])
            if pair == "gate to bulk":
                across = np.where(channel, 0.0, across)
            index = int(np.argmax(across))
            stress[device][pair] = (float(across[index]), float(time[keep][index]))
    return stress


def worst_of(stress, pairs=None):
    """Worst (volts, device, pair, time) over the devices, on every pair or on those named."""
    entries = [(volts, device, pair, when) for device, table in stress.items()
               for pair, (volts, when) in table.items() if pairs is None or pair in pairs]
    if not entries:
        raise MeasureError("no device to judge")
    return max(entries, key=lambda entry: entry[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="himtrim.oxide", description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, else the current folder)")
    parser.add_argument("--listing", default="listing.txt", help="ngspice 'listing expand' output")
    parser.add_argument("--raw", default="oxide.raw", help="ngspice binary raw file of the node voltages")
    parser.add_argument("--span", type=float, default=FRAME, help="shortest record accepted, in seconds")
    parser.add_argument("--show", type=int, default=8, help="devices listed, worst first")
    parser.add_argument("--scope", default="xdut", help="top instance whose devices are judged (bench drivers are not)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.dir or os.environ.get("SIGNOFF_DIR") or ".")
    try:
        # Read the devices and the record
        devices = read_listing(folder / arguments.listing)
        devices = {name: nodes for name, nodes in devices.items() if name.split(".")[1:2] == [arguments.scope]}
        if not devices:
            raise MeasureError(f"no MOS device under {arguments.scope}")
        print(f"oxide: {len(devices)} MOS devices in the listing", flush=True)
        time, voltages = read_raw(folder / arguments.raw)
        span = time[-1] - time[0]
        print(f"oxide: {len(voltages)} node voltages over {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns", flush=True)
        if span < arguments.span * (1 - 1e-6):
            raise MeasureError(f"record spans {span * 1e9:.3f} ns, shorter than {arguments.span * 1e9:.3f} ns")

        # Judge every device
        stress = oxide_stress(devices, time, voltages)
        ranked = sorted(stress.items(), key=lambda item: max(item[1].values())[0], reverse=True)
        for device, table in ranked[:arguments.show]:
            pair, (volts, when) = max(table.items(), key=lambda item: item[1][0])
            print(f"{device}: {volts:.4f} V {pair} at {when * 1e9:.3f} ns")
        for pair, _, _ in PAIRS:
            volts, device, _, when = worst_of(stress, (pair,))
            print(f"worst {pair}: {device}, {volts:.4f} V at {when * 1e9:.3f} ns")
        volts, device, pair, when = worst_of(stress)
        print(f"worst oxide: {device}, {pair}, {volts:.4f} V at {when * 1e9:.3f} ns")
        print(summary_line("worst_oxide_v", volts), flush=True)
    except MeasureError as error:
        print(f"error: oxide: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
