"""Merge the parallel fingers of an extracted netlist into one device each."""

import re
import sys
from pathlib import Path

PARAMETER = re.compile(r"^(\w+)=(\S+)$")
SUMMED = ("w", "ad", "as", "pd", "ps")


def parse_transistor(line):
    """Return (name, drain, gate, source, bulk, model, parameters) or None for a line that is no MOSFET."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "Xx" or "fet" not in words[5]:
        return None
    parameters = {}
    for word in words[6:]:
        found = PARAMETER.match(word)
        if not found:
            raise ValueError(f"unreadable parameter {word!r} in: {line}")
        parameters[found.group(1)] = float(found.group(2))
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"no {key} in: {line}")
    return (words[0], *words[1:6], parameters)


def merge(lines):
    """Sum the widths and junctions of equal fingers that share every terminal, model and length.

    The merged device keeps its finger count as nf, so the models bin it by its finger width as before.
    """
    if not any(line.startswith(".subckt") for line in lines) or not any(line.startswith(".ends") for line in lines):
        raise ValueError("no .subckt ... .ends in the netlist")
    merged = {}
    order = []
    output = []
    for line in lines:
        device = parse_transistor(line)
        if device is None:
            if line.startswith(".ends"):
                output.extend(("device", key) for key in order)
            output.append(("line", line))
            continue
        name, drain, gate, source, bulk, model, parameters = device
        key = (gate, bulk, model, parameters["l"], parameters["w"], frozenset((drain, source)))
        if key not in merged:
            merged[key] = [name, drain, source, dict(parameters, nf=1.0)]
            order.append(key)
            continue
        first = merged[key]
        first[3]["nf"] += 1
        flipped = drain != first[1]
        for field in SUMMED:
            source_field = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(field, field) if flipped else field
            first[3][field] = first[3].get(field, 0.0) + parameters.get(source_field, 0.0)
    text = []
    for kind, item in output:
        if kind == "line":
            text.append(item)
            continue
        name, drain, source, parameters = merged[item]
        gate, bulk, model = item[0], item[1], item[2]
        values = " ".join(f"{field}={parameters[field]:.6g}" for field in parameters)
        text.append(f"{name} {drain} {gate} {source} {bulk} {model} {values}")
    return text, len(order)


def main():
    source, target = (Path(word) for word in sys.argv[1:3])
    lines = source.read_text().splitlines()
    print(f"reading {source}")
    text, devices = merge(lines)
    before = sum(1 for line in lines if parse_transistor(line))
    target.write_text("\n".join(text) + "\n")
    print(f"merged {before} transistor fingers into {devices} devices, wrote {target}")


if __name__ == "__main__":
    main()
