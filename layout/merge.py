"""Joins the fingers of each transistor in Magic's flat netlist of the core into one device.

Magic writes every finger as a device of its own, with the junction areas and perimeters of
the diffusion it owns. The fingers of one transistor share gate, bulk, length and finger
width and connect the same two nets, so they are summed into one device with ng fingers,
as the schematic writes it. A device whose four terminals are one net is a dummy and goes.
The body of every rppd is left by Magic as a node that only capacitors touch; those
capacitors go too, since the kit's rppd model holds that capacitance.
"""

import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(words):
    values = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"unreadable parameter {word!r}")
        key, value = word.split("=", 1)
        values[key.lower()] = value
    return values


def join_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text, bodies):
    """The merged netlist, checking that exactly `bodies` floating nodes were dropped"""
    lines = join_lines(text)
    floating = {line.split()[1] for line in lines if line.startswith("C") and "**FLOATING" in line}
    if len(floating) != bodies:
        raise NetlistError(f"{len(floating)} floating nodes, where the rppd bodies make {bodies}")

    groups = OrderedDict()
    out = []
    fingers = 0
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].startswith("C"):
            if words[1] in floating or words[2] in floating:
                continue
            out.append(line.split(" $")[0])
        elif words[0].startswith("X") and len(words) > 5 and words[5] in MOS:
            drain, gate, source, bulk, model = words[1:6]
            values = parameters(words[6:])
            if values.get("m", "1") != "1":
                raise NetlistError(f"{words[0]} is already merged")
            fingers += 1
            if drain == gate == source == bulk:
                continue
            key = (model, values["l"], values["w"], gate, bulk, frozenset((drain, source)))
            group = groups.setdefault(key, {"nets": (drain, source), "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
            own_drain = drain == group["nets"][0]
            group["ng"] += 1
            group["ad"] += number(values["ad" if own_drain else "as"])
            group["as"] += number(values["as" if own_drain else "ad"])
            group["pd"] += number(values["pd" if own_drain else "ps"])
            group["ps"] += number(values["ps" if own_drain else "pd"])
        elif words[0] == ".ends":
            for index, (key, group) in enumerate(groups.items()):
                model, length, width, gate, bulk, _ = key
                drain, source = group["nets"]
                total = number(width) * group["ng"]
                out.append(
                    f"XM{index} {drain} {gate} {source} {bulk} {model} w={total * 1e6:.4g}u l={length} "
                    f"ng={group['ng']} ad={group['ad'] * 1e12:.5g}p as={group['as'] * 1e12:.5g}p "
                    f"pd={group['pd'] * 1e6:.5g}u ps={group['ps'] * 1e6:.5g}u"
                )
            out.append(line)
        else:
            out.append(line)
    if not groups:
        raise NetlistError("no transistor in the netlist")
    return "\n".join(out) + "\n", fingers, len(groups)


def main(source, target, bodies):
    try:
        with open(source) as handle:
            text, fingers, devices = merge(handle.read(), int(bodies))
    except (OSError, NetlistError, KeyError) as error:
        sys.exit(f"merge: {source}: {error}")
    with open(target, "w") as handle:
        handle.write(text)
    print(f"merge: {fingers} fingers into {devices} transistors in {target}")


if __name__ == "__main__":
    main(*sys.argv[1:4])
