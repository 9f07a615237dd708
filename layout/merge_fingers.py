#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_fingers.py    extracted osota with its fingers merged
# ------------------------------------------------------------------------------
"""Write a cell's extracted netlist with parallel transistor fingers merged.

Magic lists every finger as a transistor of its own. Fingers on the same
drain and source nets (in either order), gate, bulk, model, length and
width become one instance of that finger with m copies, whose ad, as, pd
and ps are the fingers' mean, each taken on the merged device's own drain
and source side. The kit's mult takes the same count, so that the one
mismatch draw of the copies has the spread of their whole area. Every
other line, capacitors and resistors included, is written as it stands.
"""

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

from run_injected import logical_lines  # noqa: E402

AREAS = ("ad", "as", "pd", "ps")
SIZES = ("w", "l") + AREAS
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class NetlistError(ValueError):
    pass


# ---- Parsing -----------------------------------------------------------------

def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError("unreadable value %r" % text)
    suffix = match.group(2).lower()
    suffix = "meg" if suffix.startswith("meg") else suffix[:1]
    if suffix not in SCALE:
        raise NetlistError("unreadable value %r" % text)
    return float(match.group(1)) * SCALE[suffix]


def transistor(line):
    """Name, nets, model and sizes of a transistor line, or None for other lines."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    nets = [word for word in words[1:] if "=" not in word]
    if not nets or "fet" not in nets[-1]:
        return None
    if len(nets) != 5:
        raise NetlistError("%s has %d nets, not four and a model" % (words[0], len(nets) - 1))
    sizes = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            if key.lower() not in SIZES:
                raise NetlistError("%s has an unexpected parameter %s" % (words[0], key))
            sizes[key.lower()] = number(value)
    missing = [key for key in SIZES if key not in sizes]
    if missing:
        raise NetlistError("%s lacks %s" % (words[0], " ".join(missing)))
    return words[0], nets[:4], nets[4], sizes


def cell_body(text, cell):
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] == [".subckt", cell] or line.split()[:2] == [".SUBCKT", cell]]
    if len(starts) != 1:
        raise NetlistError("expected one '.subckt %s', found %d" % (cell, len(starts)))
    start = starts[0]
    for index in range(start + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            raise NetlistError("nested .subckt inside %s" % cell)
        if words and words[0].lower() == ".ends":
            return lines[start], lines[start + 1:index]
    raise NetlistError("%s has no .ends" % cell)


# ---- Merging -----------------------------------------------------------------

def merged(body):
    """Body lines with parallel fingers merged, and the transistor counts before and after."""
    groups, order, out = {}, [], []
    for line in body:
        device = transistor(line)
        if device is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, sizes = device
        key = (frozenset((drain, source)), gate, bulk, model, sizes["l"], sizes["w"])
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                           "l": sizes["l"], "w": 0.0, "nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["nf"] += 1
        group["w"] += sizes["w"]

        # A finger turned round adds its drain side to the merged source side
        if drain == group["nets"][0]:
            group["ad"] += sizes["ad"]
            group["pd"] += sizes["pd"]
            group["as"] += sizes["as"]
            group["ps"] += sizes["ps"]
        else:
            group["ad"] += sizes["as"]
            group["pd"] += sizes["ps"]
            group["as"] += sizes["ad"]
            group["ps"] += sizes["pd"]

    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        group = groups[item]
        count = group["nf"]
        lines.append("%s %s %s w=%.9g l=%.9g ad=%.9g as=%.9g pd=%.9g ps=%.9g m=%d mult=%d"
                     % (group["name"], " ".join(group["nets"]), group["model"], group["w"] / count, group["l"],
                        group["ad"] / count, group["as"] / count, group["pd"] / count, group["ps"] / count,
                        count, count))
    before = sum(groups[key]["nf"] for key in order)
    return lines, before, len(order)


def generate(text, cell, source="Magic's netlist"):
    header, body = cell_body(text, cell)
    lines, before, after = merged(body)
    if before == 0:
        raise NetlistError("%s has no transistors" % cell)
    return "\n".join([
        "* Generated by layout/merge_fingers.py from %s. Do not edit." % source,
        "* %d transistors merged into %d" % (before, after),
        header,
    ] + lines + [".ends %s" % cell, ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--cell", default="osota")
    args = parser.parse_args(argv)
    try:
        result = generate(args.netlist.read_text(), args.cell, str(args.netlist))
    except (OSError, NetlistError) as error:
        print("merge_fingers: %s" % error, file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
