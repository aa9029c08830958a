#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_devices.py   parallel MOS fingers of an extracted netlist merged
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path


MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED     = ("w", "ad", "as", "pd", "ps")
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

def merge_group(devices):
    """One device for fingers that share every terminal, length and flag."""
    name, drain, gate, source, bulk, model, first = devices[0]
    totals = {key: 0.0 for key in SUMMED}
    fingers = 0
    for _, other_drain, _, _, _, _, parameters in devices:
        flipped = other_drain != drain
        for key in SUMMED:
            # A finger turned round has its drain where the first has its source.
            own = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(key, key) if flipped else key
            totals[key] += value(parameters.get(own, "0"))
        fingers += int(value(parameters.get("ng", "1")))
    kept = {key: text for key, text in first.items() if key not in SUMMED and key != "ng"}
    words = [name, drain, gate, source, bulk, model]
    words += [f"{key}={totals[key]:.6g}" for key in SUMMED]
    words += [f"ng={fingers}"] + [f"{key}={text}" for key, text in kept.items()]
    return " ".join(words)


def merge(text):
    """Text of the netlist with parallel fingers merged and shorted dummies dropped."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")

    output, groups, order = [], {}, []
    dropped = 0

    def flush():
        for key in order:
            output.append(merge_group(groups[key]))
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
                              if key not in SUMMED and key != "ng"))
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
