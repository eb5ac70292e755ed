# ==============================================================================
# netlist.py              flat device list of a SPICE subcircuit
# ==============================================================================
import re
from pathlib import Path

KIT_DEVICES = {"npn13G2", "rppd", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"}


class Device:
    def __init__(self, name, model, nets, params):
        self.name, self.model, self.nets, self.params = name, model, nets, params

    def __repr__(self):
        return f"{self.name} {self.model} {' '.join(self.nets)} {self.params}"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(paths):
    subcircuits = {}
    current = None
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = {"ports": [w.lower() for w in words[2:]], "lines": []}
                subcircuits[words[1].lower()] = current
            elif head == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(words)
    return subcircuits


def flatten(paths, top, ignore=()):
    """Kit devices of subcircuit top, with nets named as in top (inner nets
    get their instance path joined by '_'). Ideal elements are refused."""
    subcircuits = read_subcircuits(paths)
    if top.lower() not in subcircuits:
        raise ValueError(f"no subcircuit {top} in {', '.join(map(str, paths))}")
    devices = []

    def walk(name, mapping, prefix):
        for words in subcircuits[name]["lines"]:
            instance = words[0]
            if instance.lower().startswith(tuple(ignore)):
                continue
            if instance[0].lower() != "x":
                raise ValueError(f"{name}: {instance} is not a kit device or subcircuit")
            positional = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            model = positional[-1]
            nets = [net.lower() for net in positional[:-1]]

            def resolve(net):
                return mapping.get(net, prefix + net)
            if model in KIT_DEVICES:
                devices.append(Device(instance.upper(), model, [resolve(n) for n in nets], params))
            elif model.lower() in subcircuits:
                child = subcircuits[model.lower()]
                if len(child["ports"]) != len(nets):
                    raise ValueError(f"{instance}: {len(nets)} nets for {model}")
                inner = {port: resolve(net) for port, net in zip(child["ports"], nets)}
                walk(model.lower(), inner, prefix + instance.lower() + "_")
            else:
                raise ValueError(f"{instance}: unknown model {model}")

    ports = subcircuits[top.lower()]["ports"]
    walk(top.lower(), {port: port for port in ports}, "")
    names = [d.name for d in devices]
    twice = {n for n in names if names.count(n) > 1}
    if twice:
        raise ValueError(f"instance names used twice: {', '.join(sorted(twice))}")
    return ports, devices


def microns(value):
    match = re.fullmatch(r"([0-9.]+)(u|n)?", value.lower())
    if not match:
        raise ValueError(f"size {value!r} not understood")
    number = float(match.group(1))
    return number * (1e-3 if match.group(2) == "n" else 1.0)
