# ==============================================================================
# extracted.py            simulation netlist from the Magic extraction
# ==============================================================================
# Three changes to Magic's netlist, nothing else:
#  - every npn13G2 gets selft=0, as in the schematic, because the model's
#    self-heating node stalls the self-biased core at its low currents;
#  - the fingers of one MOS (same model, gate, bulk, length and the same
#    pair of source and drain nets) are merged into one instance with ng set
#    and w, ad, as, pd and ps summed, as LVS merges them. A 72-finger
#    switch simulated finger by finger made a core transient twice as slow.
#  - a coupling capacitor below 0.5 fF between two signal nets is tied to
#    VSS at both of its ends. The many small crossings of the wiring made the
#    matrix nearly dense, and a core transient took four times as long. The
#    total capacitance of each net is kept; caps on VDD and VSS stay as drawn.
# Every other device passes unchanged.
import argparse
import re
import sys
from pathlib import Path

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
LUMP_BELOW = 0.5e-15
RAILS = ("vdd", "vss")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", text)
    if not match:
        raise ValueError(f"value {text!r} not understood")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def convert(text):
    """The netlist text with the three changes, and the counts of npn
    instances, of MOS instances before and after, and of lumped couplings."""
    out = []
    groups = {}
    order = []
    npn = 0
    lumped = 0
    mos_in = 0
    inside = False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = True
        if head == ".ends":
            for key in order:
                out.append(merged(key, groups[key]))
            groups, order = {}, []
            inside = False
        if inside and head.startswith("c") and len(words) >= 4:
            name, first, second = words[:3]
            if (first.lower() not in RAILS and second.lower() not in RAILS
                    and value(words[3]) < LUMP_BELOW):
                lumped += 1
                out.append(f"{name}a {first} vss {words[3]}")
                out.append(f"{name}b {second} vss {words[3]}")
                continue
        if inside and head.startswith("x"):
            positional = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            model = positional[-1].lower()
            if model == "npn13g2":
                npn += 1
                params = {k: v for k, v in params.items() if k.lower() != "selft"}
                params["selft"] = "0"
                out.append(" ".join([words[0]] + positional
                                    + [f"{k}={v}" for k, v in params.items()]))
                continue
            if model in MOS:
                mos_in += 1
                drain, gate, source, bulk = positional[:4]
                swapped = source < drain
                if swapped:
                    drain, source = source, drain
                    params = dict(params)
                    params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
                    params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
                key = (model, drain, gate, source, bulk, params["l"])
                if key not in groups:
                    groups[key] = []
                    order.append(key)
                groups[key].append((words[0], params))
                continue
        out.append(line)
    mos_out = sum(1 for line in out if any(f" {m}" in line for m in MOS))
    if mos_in and not mos_out:
        raise ValueError("no MOS instance left after merging")
    return "\n".join(out) + "\n", npn, mos_in, mos_out, lumped


def merged(key, members):
    model, drain, gate, source, bulk, length = key
    name = members[0][0]
    fingers = 0
    totals = {k: 0.0 for k in SUMMED}
    extra = {}
    for _, params in members:
        fingers += int(params.get("ng", "1"))
        for k in SUMMED:
            totals[k] += value(params.get(k, "0"))
        for k, v in params.items():
            if k not in SUMMED and k not in ("l", "ng"):
                extra[k] = v
    text = [name, drain, gate, source, bulk, model]
    text += [f"{k}={totals[k]:.6g}" for k in SUMMED]
    text += [f"l={length}", f"ng={fingers}"]
    text += [f"{k}={v}" for k, v in extra.items()]
    return " ".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulation netlist from an extraction.")
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    source = Path(args.source)
    if not source.is_file():
        print(f"extracted: {source} missing", file=sys.stderr)
        return 1
    try:
        text, npn, mos_in, mos_out, lumped = convert(source.read_text())
    except (ValueError, KeyError, IndexError) as error:
        print(f"extracted: {source}: {error}", file=sys.stderr)
        return 1
    Path(args.target).write_text(text)
    print(f"extracted: {npn} npn13G2 with selft=0, {mos_in} MOS fingers merged into "
          f"{mos_out} instances, {lumped} small couplings tied to VSS, written to {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
