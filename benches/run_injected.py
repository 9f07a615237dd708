#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_injected.py    injected-offset testbenches on the extracted osota
# ------------------------------------------------------------------------------
"""Run a testbench written for benches/osota_injected.spice on the flat
osota of the sign-off netlist.

The extracted osota has no inner instances to put a source in front of, so
its copies are made at device level. Each transistor of the main OTA whose
gate is INP moves onto a node behind vos_main, and each transistor of a
nulling amplifier whose gate is that amplifier's INP (AIP, BIP) onto a node
behind vos_null. In osota_probed the main OTA's auxiliary-pair gates move
from HMP, HMN to the ports MAUXP, MAUXN.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

PORTS = "INP INN OUTP OUTN PH1 PH2 VCM IB_MAIN IB_NULLA IB_NULLB VDD VSS"
PROBED = "HMP HMN AHP AHN BHP BHN AOP AON BOP BON"
BREAK = "MAUXP MAUXN"
INCLUDE = re.compile(r"^\s*\.include\s+\S*osota_injected\.spice\s*$", re.IGNORECASE)
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal error)\s*(:|on line)|simulation interrupted|doanalyses", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

# (gate net, instance prefix of the other terminals, new gate net, source)
INJECTED = [("INP", "xmain_", "INP_VOS", "vos_main"),
            ("AIP", "xnulla_", "AIP_VOS", "vos_null"),
            ("BIP", "xnullb_", "BIP_VOS", "vos_null")]
OPENED = [("HMP", "xmain_", "MAUXP", None),
          ("HMN", "xmain_", "MAUXN", None)]


class NetlistError(ValueError):
    pass


# ---- Netlist -----------------------------------------------------------------

def logical_lines(text):
    """Lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def osota_body(text):
    lines = logical_lines(text)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == "osota":
            if " ".join(words[2:]).upper() != PORTS:
                raise NetlistError("osota ports changed: " + " ".join(words[2:]))
            start = index
            break
    if start is None:
        raise NetlistError("no '.subckt osota' in the netlist")
    for index in range(start + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".ends":
            body = lines[start + 1:index]
            break
    else:
        raise NetlistError("osota has no .ends")
    for line in body:
        words = line.split()
        if words and words[0][0] in "xX":
            model = [word for word in words[1:] if "=" not in word][-1]
            if not model.startswith("sky130_fd_pr__"):
                raise NetlistError("osota is not flat: %s is a %s" % (words[0], model))
    return body


def moved_gates(body, moves):
    """Body with the gates of the listed transistors on their new nets, and
    the count moved for each rule."""
    counts = [0] * len(moves)
    out = []
    for line in body:
        words = line.split()
        if not words or words[0][0] not in "xX" or "fet" not in line:
            out.append(line)
            continue
        drain, gate, source = words[1], words[2], words[3]
        for index, (net, prefix, new, _) in enumerate(moves):
            if gate.upper() == net and drain.startswith(prefix) and source.startswith(prefix):
                words[2] = new
                counts[index] += 1
                break
        out.append(" ".join(words))
    return out, counts


def partner_count(body, net, prefix):
    """Transistors of the same instance on the other side of the pair."""
    other = net[:-1] + {"P": "N", "N": "P"}[net[-1]]
    count = 0
    for line in body:
        words = line.split()
        if words and words[0][0] in "xX" and "fet" in line and words[2].upper() == other \
                and words[1].startswith(prefix) and words[3].startswith(prefix):
            count += 1
    return count


def copies(body):
    injected, counts = moved_gates(body, INJECTED)
    for (net, prefix, _, _), count in zip(INJECTED, counts):
        if count == 0 or count != partner_count(body, net, prefix):
            raise NetlistError("%d transistors of %s* have their gate on %s" % (count, prefix, net))
    sources = ["v%s_%s %s %s {%s}" % (offset, new.lower(), new, net, offset) for net, _, new, offset in INJECTED]
    opened, counts = moved_gates(body, OPENED)
    for (net, prefix, _, _), count in zip(OPENED, counts):
        if count == 0 or count != partner_count(body, net, prefix):
            raise NetlistError("%d transistors of %s* have their gate on %s" % (count, prefix, net))
    lines = ["* osota copies made by benches/run_injected.py from the sign-off netlist", ""]
    lines += [".subckt osota_injected " + PORTS] + sources + injected + [".ends osota_injected", ""]
    lines += [".subckt osota_pulsed " + PORTS + " " + PROBED] + sources + injected + [".ends osota_pulsed", ""]
    lines += [".subckt osota_probed " + PORTS + " " + BREAK + " " + PROBED] + opened + [".ends osota_probed", ""]
    return "\n".join(lines)


# ---- Testbench ---------------------------------------------------------------

def header_params(header):
    names = set()
    for line in header.splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            names.update(word.split("=")[0].strip().lower() for word in words[1:] if "=" in word)
    return names


def deck_text(deck, header_path, netlist_path, copies_path, fixed):
    """The testbench behind the sign-off header, with its own values of the
    parameters that the header sets left out."""
    lines = deck.splitlines()
    out = [lines[0], ".include " + header_path, ".include " + netlist_path, ".include " + copies_path]
    found = False
    for line in lines[1:]:
        if INCLUDE.match(line):
            found = True
            continue
        words = line.split()
        if words and words[0].lower() == ".param":
            kept = [word for word in re.findall(r"\S+=\{[^}]*\}|\S+=\S+", line[len(words[0]):])
                    if word.split("=")[0].lower() not in fixed]
            if not kept:
                continue
            line = ".param " + " ".join(kept)
        out.append(line)
    if not found:
        raise NetlistError("the testbench does not include osota_injected.spice")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", type=pathlib.Path)
    args = parser.parse_args()

    try:
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit("run_injected: %s is not set" % missing)

    try:
        body = osota_body(pathlib.Path(netlist_path).read_text())
        copies_path = folder / "osota_copies.spice"
        copies_path.write_text(copies(body))
        header = pathlib.Path(header_path).read_text()
        run = folder / "run.sp"
        run.write_text(deck_text(args.deck.read_text(), header_path, netlist_path, str(copies_path),
                                 header_params(header)))
    except (OSError, NetlistError) as error:
        sys.exit("run_injected: %s" % error)

    result = subprocess.run(["ngspice", "-b", str(run)], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or NGSPICE_ERROR.search(result.stdout + result.stderr)
    if failed:
        sys.exit("run_injected: ngspice failed, see %s" % (folder / "run.log"))
    for line in result.stdout.splitlines():
        if FIGURE.match(line):
            print(line.strip())


if __name__ == "__main__":
    main()
