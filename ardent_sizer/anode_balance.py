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


def probed(netlist_text):
    """A flat predistorter with a 0 V source between the anode net and each diode's anode terminal.

    What the probes carry reached the diodes from the anode net, which holds no other DC branch
    than Rb, so it is Rb's current wherever ngspice kept the current law at that net.
    """
    lines = netlist_text.splitlines()
    kept, anodes, probes, placed = [], set(), [], False
    for start, end, statement in spice.statements(netlist_text):
        fields = statement.split()
        if spice.DIODE_STATEMENT.match(statement):
            probe = f"{PROBE}{len(probes) + 1}"
            probes.append((f"Vprobe{len(probes) + 1}", fields[1], probe))
            anodes.add(fields[1].lower())
            kept.append(" ".join([fields[0], probe] + fields[2:]))
        elif re.match(r"^\s*\.ends\b", statement, re.I) and probes and not placed:
            kept += [f"{name} {anode} {probe} 0" for name, anode, probe in probes] + lines[start:end]
            placed = True
        else:
            kept += lines[start:end]
    if not probes:
        raise SizerError(f"the netlist holds no {spice.DIODE}")
    if len(anodes) != 1:
        raise SizerError(f"the diodes of the netlist sit on {len(anodes)} anode nets, not one")
    return "\n".join(kept) + "\n", anodes.pop(), [name for name, _, _ in probes]


def top_deck(header_path, netlist_path, diodes, anode, probes):
    """One .op of the whole predistorter at {vdd} and {vref}, its buffer driving BIAS."""
    reached = " + ".join(f"v.xdut.{name.lower()}#branch" for name in probes)
    return (f"* anode current law of predistorter\n.include {Path(header_path).resolve()}\n"
            f".include {Path(netlist_path).resolve()}\n"
            ".options itl1=500 itl2=500 gminsteps=1 srcsteps=200\n"
            "Vdda vdda 0 {vdd}\nVref vref 0 {vref}\nRsource rfin 0 50\nRload rfout 0 50\n"
            "Xdut rfin rfout vref vdda 0 predistorter\n"
            ".control\nop\n"
            f"let rb_current = {reached}\n"
            f"let diode_current = {_currents(diodes)}\n"
            f"let anode_v = v(xdut.{anode})\n"
            "print rb_current diode_current anode_v\n"
            ".endc\n.end\n")


def measure(header_path, netlist_path, folder, timeout_s=60):
    """Rb current, diode current and anode voltage of the netlist exactly as given.

    A netlist that holds pd_network is run on that cell alone with BIAS from {vref}. A flat
    extraction of predistorter is run whole, with its buffer driving BIAS.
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
        deck_text = top_deck(header_path, netlist_path, diodes, anode, probes)
    else:
        raise SizerError(f"{netlist_path} defines neither pd_network nor predistorter")
    return spice.run(deck_text, folder, ["rb_current", "diode_current", "anode_v"], timeout_s)


def imbalance(rb_current, diode_current):
    """Diode current's departure from the Rb current, relative to the Rb current."""
    if not rb_current > 0:
        raise SizerError(f"no current flows from BIAS through Rb ({rb_current:.4g} A)")
    return abs(rb_current - diode_current) / rb_current


def holds(rb_current, diode_current, tolerance=TOLERANCE):
    return imbalance(rb_current, diode_current) <= tolerance
