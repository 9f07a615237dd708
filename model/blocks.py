#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# blocks.py    model parameters from the block testbenches
# ------------------------------------------------------------------------------
"""Run block testbenches through the sign-off header and netlist, and turn
their figures into parameters of the continuous-time model.

Each deck is rebuilt as benches/run_injected.py builds its own: the title,
the header and the netlist, then the testbench less its own copies of the
cells and of the parameters that the header sets.
"""

import dataclasses
import math
import os
import pathlib
import re
import subprocess

import continuous

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODULATOR = ROOT / "spice" / "mote_nuller.spice"

NGSPICE_ERROR = re.compile(r"^\s*(error|fatal error)\s*(:|on line)|simulation interrupted|doanalyses"
                           r"|timestep too small|simulation\(s\) aborted|undefined parameter",
                           re.IGNORECASE | re.MULTILINE)
FAILED_MEASURE = re.compile(r"^\s*(?:\.?meas(?:ure)?\s+\w+\s+\S+.*failed!|error: measure)", re.IGNORECASE | re.MULTILINE)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")

# ---- Block testbenches --------------------------------------------------------------

# name          deck                      figures read
BLOCKS = {
    "ota_ac":     ("benches/ota_ac.sp",     ("ugf_mhz", "a1_db")),
    "int2_ac":    ("benches/int2_ac.sp",    ("gbw_mhz", "a_db")),
    "comparator": ("benches/comparator.sp", ("vos_mv", "t_fixed_1uv_ns")),
    "offset":     ("benches/offset.sp",     ("vos_mod_uv",)),
    "noise":      ("benches/noise.sp",      ("vn_uvrms",)),
}

# Held swing of each integrator, 0.6 V a side about VCM, the range that the
# loop scaling and the int2_swing row allow. No block bench measures it.
SWING_DIFF_V = 1.2


# Density window of the transistor modulator bench: DOUT is averaged over 512
# clocks after 64 clocks of start-up (25 us to 225 us), and the model counts
# the same window from rest.
SETTLE_CLOCKS = 64
DENSITY_CLOCKS = 512


class BenchError(RuntimeError):
    pass


# ---- Figures ------------------------------------------------------------------------

def figures(text, names, source="bench"):
    """The last value printed as 'name = number' for each name.

    A name that is missing, or whose value is not one finite number, fails.
    """
    found = {}
    for name in names:
        values = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text)
        if not values:
            raise BenchError(f"{source} printed no {name}")
        word = values[-1]
        if not NUMBER.fullmatch(word):
            raise BenchError(f"{source} printed {name} = {word!r}, which is not a number")
        value = float(word)
        if not math.isfinite(value):
            raise BenchError(f"{source} printed {name} = {word!r}, which is not finite")
        found[name] = value
    return found


def failures(text):
    """Lines of an ngspice log that void its figures."""
    return [match.group(0).strip() for pattern in (NGSPICE_ERROR, FAILED_MEASURE)
            for match in re.finditer(r"(?m)^.*$", text) if pattern.search(match.group(0))]


# ---- Decks --------------------------------------------------------------------------

def header_parameters(header):
    names = set()
    for line in header.splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            names.update(name.lower() for name, _ in PARAMETER.findall(line[len(words[0]):]))
    return names


def netlist_cells(netlist):
    return {words[1].lower() for words in (line.split() for line in netlist.splitlines())
            if len(words) > 1 and words[0].lower() == ".subckt"}


def deck_text(deck, header_path, netlist_path, fixed, cells, base=ROOT):
    """The testbench behind the sign-off header and netlist.

    A .include of spice/CELL.spice is dropped when the netlist holds CELL, and
    fails otherwise, so that no committed schematic stands in for a netlist
    cell. Other includes get absolute paths, because the deck runs elsewhere.
    """
    lines = deck.splitlines()
    if not lines:
        raise BenchError("the deck is empty")
    out = [lines[0], ".include " + str(header_path), ".include " + str(netlist_path)]
    for line in lines[1:]:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".include":
            path = pathlib.Path(words[1].strip("'\""))
            if path.parent.name == "spice" and path.suffix == ".spice":
                if path.stem.lower() not in cells:
                    raise BenchError(f"the netlist has no {path.stem} for '{line.strip()}'")
                continue
            out.append(".include " + str(path if path.is_absolute() else base / path))
            continue
        if first == ".temp":
            raise BenchError("the deck sets its own temperature")
        if first == ".param":
            kept = [f"{name}={value}" for name, value in PARAMETER.findall(line[len(words[0]):])
                    if name.lower() not in fixed]
            if kept:
                out.append(".param " + " ".join(kept))
            continue
        out.append(line)
        if first == ".control":
            out.append("set num_threads=1")
    return "\n".join(out) + "\n"


def run_deck(text, folder, name="run"):
    """Run one deck with ngspice in folder and return its output."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    bad = failures(output)
    if result.returncode != 0 or bad:
        reason = bad[0] if bad else f"exit code {result.returncode}"
        raise BenchError(f"ngspice failed in {deck} ({reason})")
    return output


class Signoff:
    """Header, netlist and folder of one sign-off run, from its environment."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        try:
            self.header = pathlib.Path(environment["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(environment["SIGNOFF_NETLIST"])
            self.folder = pathlib.Path(environment["SIGNOFF_DIR"])
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set") from None
        self.fixed = header_parameters(self.header.read_text())
        self.cells = netlist_cells(self.netlist.read_text())

    def simulate(self, name, deck_path, names):
        deck = (ROOT / deck_path).read_text()
        text = deck_text(deck, self.header, self.netlist, self.fixed, self.cells)
        output = run_deck(text, self.folder / name)
        return figures(output, names, name)


# ---- Loop passives ------------------------------------------------------------------

def instance_sizes(text, names):
    """Model, w and l of the named kit instances of a netlist."""
    sizes = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower() in names:
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            model = [word for word in words[1:] if "=" not in word][-1]
            sizes[words[0].lower()] = (model, values["w"], values["l"])
    if missing := [name for name in names if name not in sizes]:
        raise BenchError(f"{MODULATOR.name} has no {', '.join(missing)}")
    return sizes


PASSIVES = ("xrinp", "xrinn", "xr2p", "xr2n", "xrzp", "xrzn", "xrrap", "xrrbp", "xrrcp", "xrran", "xrrbn", "xrrcn",
            "xci1p", "xci1n", "xci2p", "xci2n")


def passives_deck(header_path, netlist_path, sizes):
    """A deck that measures the loop's resistors, T-networks, capacitors and
    DAC on both sides at the corner, each about VCM as in the modulator."""

    def resistor(name, a, b):
        model, w, l = sizes[name]
        return f"{name}_{a} {a} {b} 0 {model} w={w} l={l}"

    def capacitor(name, a, b):
        model, w, l = sizes[name]
        return f"{name} {a} {b} {model} w={w} l={l}"

    lines = [
        "passives: loop resistors, capacitors and DAC of the modulator",
        f".include {header_path}",
        f".include {netlist_path}",
        "vcm   vcm  0  0.9",
        "vtop  top  0  0.95",
    ]
    for side in "pn":
        lines += [
            f"* side {side}: one resistor each, 50 mV across, the far end held at VCM",
            f"vrin{side}  rin{side}_b  vcm  0",
            resistor(f"xrin{side}", "top", f"rin{side}_b"),
            f"vr2{side}   r2{side}_b   vcm  0",
            resistor(f"xr2{side}", "top", f"r2{side}_b"),
            f"vrz{side}   rz{side}_b   vcm  0",
            resistor(f"xrz{side}", "top", f"rz{side}_b"),
            f"* side {side}: T-network from its OTA end into the held summing node, and back",
            f"vtn{side}   tn{side}_b   vcm  0",
            resistor(f"xrra{side}", "top", f"tn{side}_m"),
            resistor(f"xrrb{side}", f"tn{side}_m", f"tn{side}_b"),
            resistor(f"xrrc{side}", f"tn{side}_m", "vcm"),
            f"vtr{side}   tr{side}_b   0    0.95",
            resistor(f"xrrb{side}", f"tr{side}_b", f"tr{side}_m"),
            resistor(f"xrra{side}", f"tr{side}_m", "vcm"),
            resistor(f"xrrc{side}", f"tr{side}_m", "vcm"),
            f"* side {side}: capacitors from the AC current at 100 kHz",
            f"vci1{side}  ci1{side}_t  0  dc 0.9 ac 1",
            capacitor(f"xci1{side}", f"ci1{side}_t", "vcm"),
            f"vci2{side}  ci2{side}_t  0  dc 0.9 ac 1",
            capacitor(f"xci2{side}", f"ci2{side}_t", "vcm"),
        ]
    lines += [
        "* DAC with DOUT high, both outputs held at VCM",
        "vdd   vdd  0  {vdd}",
        "vrp   vrefp  0  1.35",
        "vrn   vrefn  0  0.45",
        "vd    d   0  {vdd}",
        "vdb   db  0  0",
        "vop   op_b  vcm  0",
        "von   on_b  vcm  0",
        "xdac  d db vrefp vrefn op_b on_b vdd 0 dac",
        ".control",
        "set num_threads=1",
        "op",
    ]
    for side in "pn":
        lines += [
            f"let rin{side}_ohm = 0.05 / i(vrin{side})",
            f"let r2{side}_ohm = 0.05 / i(vr2{side})",
            f"let rz{side}_ohm = 0.05 / i(vrz{side})",
            f"let rres{side}_ohm = 0.05 / i(vtn{side})",
            f"let rtee{side}_ohm = -0.05 / i(vtr{side})",
        ]
    lines += [
        "let rdacp_ohm = 0.45 / abs(i(vop))",
        "let rdacn_ohm = 0.45 / abs(i(von))",
    ]
    lines += [f'echo "{name} = $&{name}"' for name in PASSIVE_FIGURES if name.endswith("_ohm")]
    lines += ["ac lin 1 100k 100k"]
    for name in PASSIVE_FIGURES:
        if name.endswith("_f"):
            source = "vci" + name[2:4]
            lines += [f"let {name} = abs(imag(i({source}))) / (2 * pi * 100e3)", f'echo "{name} = $&{name}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Figures by instance side. The DAC's OUTP end (rdacp) and the T-network's p
# arms (rresp, rteep) land on the summing node sn, and their n twins on sp.
PASSIVE_FIGURES = ("rinp_ohm", "rinn_ohm", "rdacp_ohm", "rdacn_ohm", "r2p_ohm", "r2n_ohm", "rzp_ohm", "rzn_ohm",
                   "rresp_ohm", "rresn_ohm", "rteep_ohm", "rteen_ohm", "ci1p_f", "ci1n_f", "ci2p_f", "ci2n_f")


# ---- Parameters -----------------------------------------------------------------------

@dataclasses.dataclass
class BlockFigures:
    """Every figure the model reads, by block."""

    passives: dict
    blocks: dict

    def lines(self):
        rows = [("passives", name, value) for name, value in self.passives.items()]
        rows += [(block, name, value) for block, values in self.blocks.items() for name, value in values.items()]
        return [f"{block}_{name} = {value:.6g}" for block, name, value in rows]

    @classmethod
    def parse(cls, text, source="log"):
        """The figures that lines() printed, read back from a bench's log."""
        passives = figures(text, [f"passives_{name}" for name in PASSIVE_FIGURES], source)
        found = cls({name: passives[f"passives_{name}"] for name in PASSIVE_FIGURES}, {})
        for block, (_, names) in BLOCKS.items():
            values = figures(text, [f"{block}_{name}" for name in names], source)
            found.blocks[block] = {name: values[f"{block}_{name}"] for name in names}
        return found


def measure(signoff, report=None):
    """Run the passives deck and every block testbench; return BlockFigures."""
    sizes = instance_sizes(MODULATOR.read_text(), PASSIVES)
    output = run_deck(passives_deck(signoff.header, signoff.netlist, sizes), signoff.folder / "passives")
    passives = figures(output, PASSIVE_FIGURES, "passives")
    blocks = {}
    for name, (deck, names) in BLOCKS.items():
        blocks[name] = signoff.simulate(name, deck, names)
        if report:
            report(name, blocks[name])
    return BlockFigures(passives, blocks)


def parameters(found):
    """Model parameters at the corner from BlockFigures."""
    positive, negative = halves(found.passives)
    return continuous.from_sides(positive, negative, **model_errors(found))


def halves(passives):
    """The passives on each half's summing nodes: sp and tp, then sn and tn."""
    for name in PASSIVE_FIGURES:
        if not passives[name] > 0:
            raise BenchError(f"passives gave {name} = {passives[name]}, which is not positive")
    found = []
    for side, other in ("pn", "np"):
        found.append(dict(rin=passives[f"rin{side}_ohm"], rdac=passives[f"rdac{other}_ohm"],
                          rres=passives[f"rres{other}_ohm"], rtee=passives[f"rtee{other}_ohm"],
                          ci1=passives[f"ci1{side}_f"], r2=passives[f"r2{side}_ohm"],
                          ci2=passives[f"ci2{side}_f"], rz=passives[f"rz{side}_ohm"]))
    return found


def model_errors(found):
    """Delay and circuit errors, as keyword arguments of continuous.from_sides, from BlockFigures."""
    b = found.blocks
    for block, name in (("ota_ac", "ugf_mhz"), ("int2_ac", "gbw_mhz"), ("comparator", "t_fixed_1uv_ns")):
        if not b[block][name] > 0:
            raise BenchError(f"{block} gave {name} = {b[block][name]}, which is not positive")
    return dict(
        delay_s=b["comparator"]["t_fixed_1uv_ns"] * 1e-9,
        gbw1=b["ota_ac"]["ugf_mhz"] * 1e6,
        gain1=10 ** (b["ota_ac"]["a1_db"] / 20.0),
        gbw2=b["int2_ac"]["gbw_mhz"] * 1e6,
        gain2=10 ** (b["int2_ac"]["a_db"] / 20.0),
        comparator_offset=b["comparator"]["vos_mv"] * 1e-3,
        input_offset=b["offset"]["vos_mod_uv"] * 1e-6,
        noise_rms=b["noise"]["vn_uvrms"] * 1e-6,
        swing=SWING_DIFF_V,
    )
