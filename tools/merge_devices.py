#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_devices.py   like parallel MOS fingers of an extracted netlist folded
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path


MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
GEOMETRY   = ("w", "ad", "as", "pd", "ps")
SCALE      = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
              "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER     = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$",
                        re.IGNORECASE)


class NetlistError(Exception):
    """The netlist cannot be read as an extracted subcircuit."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def mos_device(line):
    """(name, drain, gate, source, bulk, model, parameters) of a MOS line, or None."""
    fields = line.split()
    if not fields or fields[0][0].lower() != "x":
        return None
    positional = [field for field in fields[1:] if "=" not in field]
    model = next((field for field in positional if field.lower() in MOS_MODELS), None)
    if model is None:
        return None
    if positional.index(model) != 4 or len(positional) != 5:
        raise NetlistError(f"a MOS device needs four nodes and its model: {line!r}")
    parameters = {}
    for field in fields[1:]:
        if "=" in field:
            key, text = field.split("=", 1)
            parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"a MOS device without {key}: {line!r}")
    drain, gate, source, bulk = positional[:4]
    return fields[0], drain, gate, source, bulk, model, parameters


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

def oriented(device, drain):
    """A finger's parameters with its drain on the given node."""
    parameters = dict(device[6])
    if device[1] != drain:
        # A finger turned round has its drain where the first has its source.
        for one, other in (("ad", "as"), ("pd", "ps")):
            parameters[one], parameters[other] = device[6].get(other, "0"), device[6].get(one, "0")
    return parameters


def merge_group(devices):
    """One device a set of like fingers that share every terminal, with m their count.

    The kit's sg13_lv model does not give one device of summed widths, areas
    and perimeters with ng set to the count the capacitance of the fingers
    that it replaces, so the fingers keep their own geometry under m.
    """
    _, drain, gate, source, bulk, model, first = devices[0]
    sets, order = {}, []
    for device in devices:
        parameters = oriented(device, drain)
        shape = tuple(round(value(parameters.get(key, "0")), 21) for key in GEOMETRY)
        shape += (int(value(parameters.get("ng", "1"))),)
        if shape not in sets:
            sets[shape] = []
            order.append(shape)
        sets[shape].append((device[0], parameters))
    kept = {key: text for key, text in first.items() if key not in GEOMETRY + ("ng",)}
    lines = []
    for shape in order:
        name, parameters = sets[shape][0]
        words = [name, drain, gate, source, bulk, model]
        words += [f"{key}={parameters.get(key, '0')}" for key in GEOMETRY]
        words += [f"ng={shape[-1]}", f"m={len(sets[shape])}"]
        words += [f"{key}={text}" for key, text in kept.items()]
        lines.append(" ".join(words))
    return lines


def merge(text):
    """Text of the netlist with parallel fingers merged and shorted dummies dropped."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")

    output, groups, order = [], {}, []
    dropped = 0

    def flush():
        for key in order:
            output.extend(merge_group(groups[key]))
        groups.clear()
        order.clear()

    for line in lines:
        device = mos_device(line)
        if device is None:
            if line.lower().startswith(".ends"):
                flush()
            output.append(line)
            continue
        _, drain, gate, source, bulk, model, parameters = device
        if drain == gate == source == bulk:
            dropped += 1
            continue
        if "m" in parameters:
            raise NetlistError(f"a multiplier is not merged: {line!r}")
        others = tuple(sorted((key, text) for key, text in parameters.items()
                              if key not in GEOMETRY and key != "ng"))
        key = (model.lower(), tuple(sorted((drain, source))), gate, bulk, others)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)
    flush()
    return "\n".join(output) + "\n", dropped


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_devices.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = Path(arguments[0]), Path(arguments[1])
    try:
        text, dropped = merge(source.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_devices: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"wrote {target}, {dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
