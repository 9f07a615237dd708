#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_injected.py    bench-only osota parents from spice/osota.spice
# ------------------------------------------------------------------------------
"""Write benches/osota_injected.spice from spice/osota.spice.

osota_injected puts the source vos_main in series with the main OTA's INP
and vos_null in series with each nulling amplifier's INP. osota_pulsed has
the same sources and brings the sub-path nodes out as extra ports, so that a
testbench can drive them with its own sources. osota_probed brings the same
nodes out without the sources, and takes the main OTA's auxiliary inputs
from ports of their own (MAUXP, MAUXN) in place of HMP and HMN, so that a
testbench can break the sub-path loop between Chm and the auxiliary pair.
osota_named is the schematic as it stands, for the testbenches that name
its devices (noise and op_check), which an extracted osota renumbers.
mote_nuller_drawn is the modulator on osota itself, which the sign-off
netlist gives as extracted, with ammeters (vkickp, vkickn) in front of
osota's inputs, for the long transient testbenches.
"""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "spice" / "osota.spice"
MODULATOR = ROOT / "spice" / "mote_nuller.spice"
TARGET = ROOT / "benches" / "osota_injected.spice"

RULE = "* " + "-" * 78
PORTS = "INP INN OUTP OUTN PH1 PH2 VCM IB_MAIN IB_NULLA IB_NULLB VDD VSS"
PROBED = "HMP HMN AHP AHN BHP BHN AOP AON BOP BON"
BREAK = "MAUXP MAUXN"
OFFSETS = {"ota_main": "vos_main", "null_amp": "vos_null"}
COUNTS = {"ota_main": 1, "null_amp": 2}


class NetlistError(ValueError):
    pass


# ---- Parsing -----------------------------------------------------------------

def subckt_body(text):
    """Return the lines between '.subckt osota' and its '.ends'."""
    lines = text.splitlines()
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == "osota":
            if start is not None:
                raise NetlistError("two osota definitions")
            if " ".join(words[2:]) != PORTS:
                raise NetlistError("osota ports changed: " + " ".join(words[2:]))
            start = index
    if start is None:
        raise NetlistError("no '.subckt osota' line")
    for index in range(start + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            raise NetlistError("nested .subckt inside osota")
        if words and words[0].lower() == ".ends":
            return lines[start + 1:index]
    raise NetlistError("osota has no .ends")


def instance_model(line):
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    nodes = [word for word in words[1:] if "=" not in word]
    return nodes[-1] if nodes else None


# ---- Writing -----------------------------------------------------------------

def injected_body(body):
    found = {model: 0 for model in OFFSETS}
    out = []
    for line in body:
        model = instance_model(line)
        if model not in OFFSETS:
            out.append(line)
            continue
        found[model] += 1
        words = line.split()
        name, node = words[0], words[1]
        inner = node + "_VOS"
        source = "v" + OFFSETS[model] + "_" + name[1:]
        out.append("%-16s %-8s %-6s {%s}" % (source, inner, node, OFFSETS[model]))
        out.append(re.sub(r"^(\S+\s+)\S+", lambda match: match.group(1) + inner, line))
    for model, count in COUNTS.items():
        if found[model] != count:
            raise NetlistError("expected %d %s instances, found %d"
                               % (count, model, found[model]))
    return out


def moved(match):
    """Keep the columns after the renamed nodes where they were."""
    first = " " * max(1, len(match.group(2)) - 2)
    second = " " * max(1, len(match.group(3)) - 2)
    return match.group(1) + "MAUXP" + first + "MAUXN" + second


def opened_body(body):
    """Move the main OTA's auxiliary inputs from HMP, HMN to MAUXP, MAUXN."""
    out = []
    found = 0
    for line in body:
        if instance_model(line) != "ota_main":
            out.append(line)
            continue
        found += 1
        words = line.split()
        if words[3:5] != ["HMP", "HMN"]:
            raise NetlistError("main auxiliary inputs are not HMP HMN: "
                               + " ".join(words[3:5]))
        out.append(re.sub(r"^(\S+\s+\S+\s+\S+\s+)HMP(\s+)HMN(\s+)", moved, line))
    if found != COUNTS["ota_main"]:
        raise NetlistError("expected %d ota_main instances, found %d"
                           % (COUNTS["ota_main"], found))
    return out


def probed_nodes_present(body):
    names = set()
    for line in body:
        words = line.split()
        if words and not words[0].startswith("*"):
            names.update(words[1:])
    missing = [node for node in PROBED.split() if node not in names]
    if missing:
        raise NetlistError("sub-path nodes missing: " + " ".join(missing))


def modulator_body(text, name="mote_nuller_drawn", core="osota"):
    """The modulator's lines as subcircuit name, with its osota instance on core."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", "mote_nuller"]]
    if len(starts) != 1:
        raise NetlistError("expected one '.subckt mote_nuller', found %d" % len(starts))
    out, found = [], 0
    for line in lines[starts[0]:]:
        words = line.split()
        if words and words[0].lower() == ".ends":
            out.append(".ends " + name)
            break
        if instance_model(line) == "osota":
            found += 1
            words = line.split()
            if words[1:3] != ["sp", "sn"]:
                raise NetlistError("osota's inputs in mote_nuller are not sp sn: " + " ".join(words[1:3]))
            # Ammeters in front of osota's inputs carry only what osota draws
            # from the summing nodes, its switches' and inputs' kicks.
            out.append("vkickp  sp   sp_kick  0")
            out.append("vkickn  sn   sn_kick  0")
            line = re.sub(r"^(\S+\s+)sp(\s+)sn(\s)", r"\1sp_kick\2sn_kick\3", line)
            line = re.sub(r"\bosota\s*$", core, line)
        elif words and words[0] == ".subckt":
            line = line.replace(".subckt mote_nuller ", ".subckt %s " % name, 1)
        out.append(line)
    else:
        raise NetlistError("mote_nuller has no .ends")
    if found != 1:
        raise NetlistError("expected one osota instance in mote_nuller, found %d" % found)
    return out


def generate(text, modulator=None):
    body = subckt_body(text)
    probed_nodes_present(body)
    injected = injected_body(body)
    lines = [
        "* Generated by benches/make_injected.py from spice/osota.spice and spice/mote_nuller.spice. Do not edit.",
        RULE,
        "* osota_injected.spice    osota copies for offset and pulse testbenches",
        RULE,
        "",
        "* ---- osota with injected input offsets " + "-" * 38,
        "",
        ".subckt osota_injected " + PORTS,
    ]
    lines += injected
    lines += [".ends osota_injected", ""]
    lines += [
        "* ---- osota with injected offsets and the sub-path nodes out " + "-" * 17,
        "",
        ".subckt osota_pulsed " + PORTS + " " + PROBED,
    ]
    lines += injected
    lines += [".ends osota_pulsed", ""]
    lines += [
        "* ---- osota with the sub-path open at the main auxiliary pair " + "-" * 16,
        "",
        ".subckt osota_probed " + PORTS + " " + BREAK + " " + PROBED,
    ]
    lines += opened_body(body)
    lines += [".ends osota_probed", ""]
    lines += [
        "* ---- osota with its inner instances, as in the schematic " + "-" * 20,
        "",
        ".subckt osota_named " + PORTS,
    ]
    lines += body
    lines += [".ends osota_named", ""]
    if modulator is not None:
        lines += [
            "* ---- the modulator on osota as the netlist gives it " + "-" * 26,
            "",
        ]
        lines += modulator_body(modulator)
        lines += [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--source", type=pathlib.Path, default=SOURCE)
    parser.add_argument("--output", type=pathlib.Path, default=TARGET)
    parser.add_argument("--modulator", type=pathlib.Path, default=MODULATOR)
    args = parser.parse_args(argv)
    try:
        text = args.source.read_text()
        result = generate(text, args.modulator.read_text())
    except (OSError, NetlistError) as error:
        print("make_injected: %s" % error, file=sys.stderr)
        return 1
    args.output.write_text(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
