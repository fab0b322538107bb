# ============================================================================
# reduce_core.py    merged devices of the extracted bridge core
# ============================================================================
# Magic's netlist of the core holds every finger of a switch and every fold
# of a resistor as its own device, with a capacitor for each pair of nets.
# The conversion runs this netlist at every corner, so fingers are merged
# into one device with ng, folds into one resistor of their summed length
# plus the equivalent length of the heads that the folds add, and capacitors
# between the same two nets into one. Capacitance on a net inside a merged
# resistor goes half to each end. Dummies shorted at both ends are dropped.
#
# The extractor ties each net that only capacitors reach (3.8 pF of the
# core's 6.5 pF sits on such nets, next to the resistor arrays) to ground
# through 1e15 ohm. So weak a tie left those nodes so loosely defined that a
# conversion ran several times slower, so they are tied through 1 Gohm.

import re
import sys
from collections import defaultdict

# ----------------------------------------------------------------------------
# Head length of one extra fold
# ----------------------------------------------------------------------------
# Extra resistance of one more fold, as length of the same resistor (um),
# from ngspice operating points of a chain of folds against one resistor of
# the same total length at typical, where it is the same at -40 and 125 C.
# At worst-case resistors it is 1.172 um for rsil and 0.090 um for rhigh, so
# a merged Rp is 0.08 % short there.
HEAD_UM = {("rsil", "0.5u"): 1.336, ("rhigh", "2u"): 0.1129}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read(path):
    lines = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    header, body, footer = [], [], []
    section = header
    for line in lines:
        if line.lower().startswith(".subckt"):
            header.append(line)
            section = body
        elif line.lower().startswith(".ends"):
            section = footer
            footer.append(line)
        else:
            section.append(line)
    return header, body, footer


def parameters(words):
    named = {}
    for word in words:
        key, _, text = word.partition("=")
        named[key] = text
    return named


# ----------------------------------------------------------------------------
# Parse
# ----------------------------------------------------------------------------

def parse(body):
    mos, resistors, capacitors, floating, other = [], [], [], set(), []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        name = words[0]
        if name[0] in "Cc":
            capacitors.append((words[1], words[2], value(words[3])))
        elif name.startswith("Rfloat") and words[2] == "0":
            floating.add(words[1])
        elif name[0] in "Xx" and ("sg13_lv_nmos" in words or "sg13_lv_pmos" in words):
            model_at = next(i for i, w in enumerate(words) if w.startswith("sg13_lv_"))
            mos.append({"nets": words[1:model_at], "model": words[model_at],
                        "named": parameters(words[model_at + 1:])})
        elif name[0] in "Xx" and ("rsil" in words or "rhigh" in words):
            model_at = next(i for i, w in enumerate(words) if w in ("rsil", "rhigh"))
            resistors.append({"nets": words[1:model_at], "model": words[model_at],
                              "named": parameters(words[model_at + 1:])})
        else:
            other.append(line)
    if other:
        raise ValueError("devices the reducer does not know: " + "; ".join(other))
    return mos, resistors, capacitors, floating


# ----------------------------------------------------------------------------
# Resistor folds
# ----------------------------------------------------------------------------

def merge_folds(resistors, mos, ports):
    held = set(ports)
    for device in mos:
        held.update(device["nets"])
    chains = [dict(r, length=value(r["named"]["l"]), folds=1, inner=[]) for r in resistors]
    changed = True
    while changed:
        changed = False
        ends = defaultdict(list)
        for index, chain in enumerate(chains):
            for side in (0, 1):
                ends[chain["nets"][side]].append((index, side))
        for net, touching in ends.items():
            if net in held or len(touching) != 2:
                continue
            (a, side_a), (b, side_b) = touching
            first, second = chains[a], chains[b]
            if a == b or first["model"] != second["model"] \
                    or first["named"]["w"] != second["named"]["w"] \
                    or first["nets"][2] != second["nets"][2]:
                continue
            far_a = first["nets"][1 - side_a]
            far_b = second["nets"][1 - side_b]
            first["nets"] = [far_a, far_b, first["nets"][2]]
            first["length"] += second["length"]
            first["folds"] += second["folds"]
            first["inner"] += second["inner"] + [net]
            chains[b] = None
            chains = [c for c in chains if c is not None]
            changed = True
            break
    inner = {net: tuple(chain["nets"][:2]) for chain in chains for net in chain["inner"]}
    return chains, inner


def resistor_lines(chains):
    lines = []
    for index, chain in enumerate(chains):
        if chain["nets"][0] == chain["nets"][1]:
            continue
        key = (chain["model"], chain["named"]["w"])
        if chain["folds"] > 1 and key not in HEAD_UM:
            raise ValueError(f"no head length for {key}")
        length = chain["length"] + (chain["folds"] - 1) * HEAD_UM.get(key, 0.0) * 1e-6
        a, b, body = chain["nets"]
        lines.append(f"XR{index} {a} {b} {body} {chain['model']} "
                     f"w={chain['named']['w']} l={length * 1e6:.4f}u m=1 b=0")
    return lines


# ----------------------------------------------------------------------------
# Switch fingers
# ----------------------------------------------------------------------------

def merge_fingers(mos):
    groups = defaultdict(list)
    for device in mos:
        drain, gate, source, bulk = device["nets"]
        key = (frozenset((drain, source)), gate, bulk, device["model"], device["named"]["l"])
        groups[key].append(device)
    lines = []
    for index, devices in enumerate(groups.values()):
        drain, gate, source, bulk = devices[0]["nets"]
        width = areas_d = areas_s = perimeter_d = perimeter_s = 0.0
        for device in devices:
            named = device["named"]
            same = device["nets"][0] == drain
            width += value(named["w"])
            areas_d += value(named["ad" if same else "as"])
            areas_s += value(named["as" if same else "ad"])
            perimeter_d += value(named["pd" if same else "ps"])
            perimeter_s += value(named["ps" if same else "pd"])
        lines.append(f"XM{index} {drain} {gate} {source} {bulk} {devices[0]['model']} "
                     f"w={width * 1e6:.4f}u l={devices[0]['named']['l']} ng={len(devices)} "
                     f"ad={areas_d:.4e} as={areas_s:.4e} pd={perimeter_d:.4e} "
                     f"ps={perimeter_s:.4e} m=1")
    return lines


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

def merge_capacitors(capacitors, inner):
    def ends(net):
        if net not in inner:
            return [(net, 1.0)]
        first, second = inner[net]
        return [(first, 0.5), (second, 0.5)]

    total = defaultdict(float)
    for a, b, farad in capacitors:
        for end_a, weight_a in ends(a):
            for end_b, weight_b in ends(b):
                if end_a != end_b:
                    total[tuple(sorted((end_a, end_b)))] += farad * weight_a * weight_b
    return [f"C{index} {a} {b} {farad:.5e}" for index, ((a, b), farad) in enumerate(sorted(total.items()))]


def main(source, target):
    header, body, footer = read(source)
    ports = header[0].split()[2:]
    mos, resistors, capacitors, floating = parse(body)
    chains, inner = merge_folds(resistors, mos, ports)
    floating_lines = [f"Rfloat{index} {net} 0 1e9" for index, net in enumerate(sorted(floating))]
    lines = header + merge_fingers(mos) + resistor_lines(chains) \
        + merge_capacitors(capacitors, inner) + floating_lines + footer
    with open(target, "w") as out:
        out.write("* bridge_core, extracted by Magic, fingers and folds merged by reduce_core.py\n")
        out.write("\n".join(line for line in lines if not line.startswith("* bridge_core")) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: reduce_core.py EXTRACTED.spice REDUCED.spice")
    main(sys.argv[1], sys.argv[2])
