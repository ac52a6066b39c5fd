# Extracted netlist with parallel copies merged
#
# Magic extracts a schematic device with m = N as N devices. They are merged back into one
# device with m = N, so that the simulation evaluates each schematic device once, as the
# schematic does. Separate schematic instances on the same nets stay separate.

import argparse
import collections
import sys

JUNCTION = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def logical_lines(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise MergeError(f"cannot read {path}: {error.strerror}")
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def split_element(line):
    tokens = line.split()
    nets = [token for token in tokens[1:] if "=" not in token]
    params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
    return tokens[0], nets, params


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        current = None
        for line in logical_lines(path):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                subcircuits[current] = {"ports": [w for w in words[2:] if "=" not in w], "elements": []}
            elif keyword == ".ends":
                current = None
            elif current and keyword[0] == "x":
                subcircuits[current]["elements"].append(split_element(line))
    return subcircuits


def flatten(subcircuits, top):
    """Devices of the schematic as (model, nets, params), nets named as Magic's flat netlist names them."""
    if top not in subcircuits:
        raise MergeError(f"no subcircuit {top} in the schematic netlists")
    devices = []

    def walk(name, prefix, netmap):
        for instance, nets, params in subcircuits[name]["elements"]:
            model = nets[-1]

            def net(local):
                if local in netmap:
                    return netmap[local]
                return f"{prefix}_{local}" if prefix else local

            mapped = [net(local) for local in nets[:-1]]
            if model in subcircuits:
                ports = subcircuits[model]["ports"]
                if len(ports) != len(mapped):
                    raise MergeError(f"{instance} has {len(mapped)} nets, {model} has {len(ports)} ports")
                child = f"{prefix}_{instance.lower()}" if prefix else instance.lower()
                walk(model, child, dict(zip(ports, mapped)))
            else:
                devices.append((model, mapped, params))

    ports = subcircuits[top]["ports"]
    walk(top, "", {port: port for port in ports})
    return devices


def group_key(model, nets):
    drain, gate, source, bulk = (net.lower() for net in nets[:4])
    return (model, tuple(sorted((drain, source))), gate, bulk)


def schematic_groups(devices):
    groups = collections.defaultdict(list)
    for model, nets, params in devices:
        if len(nets) != 4:
            continue
        groups[group_key(model, nets)].append(int(params.get("m", "1")))
    return groups


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    try:
        if text[-1].lower() in scale:
            return float(text[:-1]) * scale[text[-1].lower()]
        return float(text)
    except (ValueError, IndexError):
        raise MergeError(f"not a number: {text!r}")


def merge(extracted_lines, groups):
    """The extracted lines with each group of copies merged; also the counts before and after."""
    devices = collections.defaultdict(list)
    order = []
    for index, line in enumerate(extracted_lines):
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        name, nets, params = split_element(line)
        if len(nets) != 5:
            continue
        key = group_key(nets[4], nets[:4])
        if key not in devices:
            order.append(key)
        devices[key].append((index, name, nets, params))

    replaced = {}
    dropped = set()
    for key in order:
        copies = devices[key]
        counts = groups.get(key)
        if not counts or all(count == 1 for count in counts) or sum(counts) != len(copies):
            continue
        sizes = {(params.get("w"), params.get("l")) for _, _, _, params in copies}
        if len(sizes) != 1:
            raise MergeError(f"copies of unequal size on {key}: {sorted(sizes)}")
        first_net = key[1][0]
        remaining = list(copies)
        for count in sorted(counts, reverse=True):
            chunk, remaining = remaining[:count], remaining[count:]
            totals = dict.fromkeys(JUNCTION, 0.0)
            for _, _, nets, params in chunk:
                swap = nets[0].lower() != first_net
                for name in JUNCTION:
                    if name not in params:
                        raise MergeError(f"{chunk[0][1]} has no {name}")
                    side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if swap else name
                    totals[side] += number(params[name])
            index, name, nets, params = chunk[0]
            if nets[0].lower() != first_net:
                nets = [nets[2], nets[1], nets[0], nets[3], nets[4]]
            merged = dict(params)
            for junction in JUNCTION:
                merged[junction] = f"{totals[junction] / count:.6g}"
            merged["m"] = str(count)
            replaced[index] = " ".join([name] + nets + [f"{k}={v}" for k, v in merged.items()])
            dropped.update(i for i, _, _, _ in chunk[1:])

    lines = []
    for index, line in enumerate(extracted_lines):
        if index in dropped:
            continue
        lines.append(replaced.get(index, line))
    before = sum(len(copies) for copies in devices.values())
    return lines, before, before - len(dropped)


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the extracted copies of each schematic device")
    parser.add_argument("extracted", help="flat extracted netlist")
    parser.add_argument("output")
    parser.add_argument("--top", required=True, help="name of the schematic's top subcircuit")
    parser.add_argument("schematics", nargs="+", help="schematic netlists of the top and its leaf cells")
    arguments = parser.parse_args(argv)
    try:
        devices = flatten(read_subcircuits(arguments.schematics), arguments.top)
        lines, before, after = merge(logical_lines(arguments.extracted), schematic_groups(devices))
    except MergeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"error: no device in {arguments.extracted}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as output:
        output.write("\n".join(lines) + "\n")
    print(f"merged {before} extracted devices into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
