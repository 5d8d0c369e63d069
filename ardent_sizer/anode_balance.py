import re
from pathlib import Path

from ardent_sizer import spice
from ardent_sizer.errors import SizerError

TOLERANCE = 0.01        # Rb current against diode current
PROBE = "anode_probe"


def _currents(diodes):
    return " + ".join(f"@d.xdut.{name.lower()}.d{spice.DIODE}[id]" for name in diodes)


def deck(header_path, netlist_path, diodes):
    """One .op of pd_network from BIAS at {vref}, with the RF ports in 50 ohm."""
    return (f"* anode current law of pd_network\n.include {Path(header_path).resolve()}\n"
            f".include {Path(netlist_path).resolve()}\n"
            "Vbias bias 0 {vref}\nRsource rfin 0 50\nRload rfout 0 50\n"
            "Xdut rfin rfout bias 0 pd_network\n"
            ".control\nop\n"
            "let rb_current = -i(vbias)\n"
            f"let diode_current = {_currents(diodes)}\n"
            "let anode_v = v(xdut.a)\n"
            "print rb_current diode_current anode_v\n"
            ".endc\n.end\n")


def _branch(fields):
    """The kind of one element and the indices of its terminals that can carry DC, or None for a kind unknown here."""
    letter = fields[0][0].lower()
    if letter == "r":
        return "other", [1, 2]
    if letter == "c":
        return "other", []
    if letter != "x":
        return None
    model = next((k for k, field in enumerate(fields) if "=" in field), len(fields)) - 1
    name = fields[model].lower()
    if "cap_mim" in name:
        return "other", []
    if "__res_high_po" in name:
        return "rb", [1, 2]                # the body is the substrate, which carries no DC
    if "__res_" in name:
        return "other", [1, 2]
    if "fet_" in name:
        return "mos", [1, 3]               # drain and source; the gate and body carry no DC
    return None


def probed(netlist_text):
    """A flat predistorter with a 0 V source between the anode net and every other branch on it.

    Each branch that can carry DC (Rb's segment, or under an Rb short the buffer's output
    devices) meets the anode through a source of its own, so their sum is what reaches the
    diodes from the rest of the block.
    """
    diodes = spice.diode_statements(netlist_text)
    if not diodes:
        raise SizerError(f"the netlist holds no {spice.DIODE}")
    anodes = {statement.split()[1].lower() for statement in diodes}
    if len(anodes) != 1:
        raise SizerError(f"the diodes of the netlist sit on {len(anodes)} anode nets, not one")
    anode = anodes.pop()
    lines = netlist_text.splitlines()
    kept, probes, placed = [], [], False
    for start, end, statement in spice.statements(netlist_text):
        fields = statement.split()
        on_anode = [k for k, field in enumerate(fields[1:], start=1) if field.lower() == anode and "=" not in field]
        if re.match(r"^\s*\.ends\b", statement, re.I) and probes and not placed:
            kept += [f"{name} {anode} {probe} 0" for name, probe, _ in probes] + lines[start:end]
            placed = True
        elif not fields or fields[0].startswith((".", "*")) or not on_anode or spice.DIODE_STATEMENT.match(statement):
            kept += lines[start:end]
        else:
            branch = _branch(fields)
            if branch is None:
                raise SizerError(f"cannot tell whether {fields[0]} carries DC at the anode net {anode}")
            kind, terminals = branch
            for k in (k for k in terminals if k in on_anode):
                probes.append((f"Vprobe{len(probes) + 1}", f"{PROBE}{len(probes) + 1}", kind))
                fields[k] = probes[-1][1]
            kept.append(" ".join(fields))
    if not placed:
        raise SizerError(f"no branch but the diodes carries DC at the anode net {anode}")
    return "\n".join(kept) + "\n", anode, [(name, kind) for name, _, kind in probes]


def top_deck(header_path, netlist_path, diodes, anode, probes):
    """One .op of the whole predistorter at {vdd} and {vref}, its buffer driving BIAS.

    A probe's current flows from the anode into its branch, so the branches feed the anode
    with the negative of their sum. fed_current takes every branch and rb_current Rb's segments
    alone. Where a MOS terminal sits on the anode net, the anode is BIAS and Rb is shorted, so
    rb_current is left out.
    """
    def negative_sum(names):
        return "-(" + " + ".join(f"v.xdut.{name.lower()}#branch" for name in names) + ")"

    rb = [name for name, kind in probes if kind == "rb"]
    buffered = any(kind == "mos" for _, kind in probes)
    lets = [f"let fed_current = {negative_sum(name for name, _ in probes)}"]
    if rb and not buffered:
        lets.append(f"let rb_current = {negative_sum(rb)}")
    printed = " ".join(line.split()[1] for line in lets)
    return (f"* anode current law of predistorter\n.include {Path(header_path).resolve()}\n"
            f".include {Path(netlist_path).resolve()}\n"
            ".options itl1=500 itl2=500 gminsteps=1 srcsteps=200\n"
            "Vdda vdda 0 {vdd}\nVref vref 0 {vref}\nRsource rfin 0 50\nRload rfout 0 50\n"
            "Xdut rfin rfout vref vdda 0 predistorter\n"
            ".control\nop\n" + "\n".join(lets) + "\n"
            f"let diode_current = {_currents(diodes)}\n"
            f"let anode_v = v(xdut.{anode})\n"
            f"print {printed} diode_current anode_v\n"
            ".endc\n.end\n"), printed.split()


def measure(header_path, netlist_path, folder, timeout_s=60):
    """Currents at the anode and its voltage, for the netlist exactly as given.

    fed_current reaches the anode through every branch but the diodes, rb_current through Rb,
    and diode_current is the diodes' junction current. A netlist that holds pd_network is run on
    that cell alone with BIAS from {vref}, where Rb is the only such branch. A flat extraction of
    predistorter is run whole, with its buffer driving BIAS, and rb_current is missing where Rb
    is shorted.
    """
    text = spice.read_inputs(header_path, netlist_path)
    diodes = spice.diode_instances(text)
    if not diodes:
        raise SizerError(f"{netlist_path} holds no {spice.DIODE}")
    cells = {name.lower() for name in spice.SUBCKT.findall(text)}
    if "pd_network" in cells:
        deck_text = deck(header_path, netlist_path, diodes)
    elif "predistorter" in cells:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        text, anode, probes = probed(text)
        netlist_path = folder / "probed.spice"
        netlist_path.write_text(text)
        deck_text, names = top_deck(header_path, netlist_path, diodes, anode, probes)
        return spice.run(deck_text, folder, names + ["diode_current", "anode_v"], timeout_s)
    else:
        raise SizerError(f"{netlist_path} defines neither pd_network nor predistorter")
    figures = spice.run(deck_text, folder, ["rb_current", "diode_current", "anode_v"], timeout_s)
    return {**figures, "fed_current": figures["rb_current"]}


def imbalance(rb_current, diode_current):
    """Diode current's departure from the Rb current, relative to the Rb current."""
    if not rb_current > 0:
        raise SizerError(f"no current flows from BIAS through Rb ({rb_current:.4g} A)")
    return abs(rb_current - diode_current) / rb_current


def holds(rb_current, diode_current, tolerance=TOLERANCE):
    return imbalance(rb_current, diode_current) <= tolerance
