from pathlib import Path

from ardent_sizer import spice
from ardent_sizer.errors import SizerError

TOLERANCE = 0.01        # Rb current against diode current


def deck(header_path, netlist_path, diodes):
    """One .op of pd_network from BIAS at {vref}, with the RF ports in 50 ohm."""
    currents = " + ".join(f"@d.xdut.{name.lower()}.d{spice.DIODE}[id]" for name in diodes)
    return (f"* anode current law of pd_network\n.include {Path(header_path).resolve()}\n"
            f".include {Path(netlist_path).resolve()}\n"
            "Vbias bias 0 {vref}\nRsource rfin 0 50\nRload rfout 0 50\n"
            "Xdut rfin rfout bias 0 pd_network\n"
            ".control\nop\n"
            "let rb_current = -i(vbias)\n"
            f"let diode_current = {currents}\n"
            "let anode_v = v(xdut.a)\n"
            "print rb_current diode_current anode_v\n"
            ".endc\n.end\n")


def measure(header_path, netlist_path, folder, timeout_s=60):
    """Rb current, diode current and anode voltage of the netlist exactly as given."""
    diodes = spice.diode_instances(spice.read_inputs(header_path, netlist_path))
    if not diodes:
        raise SizerError(f"{netlist_path} holds no {spice.DIODE}")
    return spice.run(deck(header_path, netlist_path, diodes), folder,
                     ["rb_current", "diode_current", "anode_v"], timeout_s)


def imbalance(rb_current, diode_current):
    """Diode current's departure from the Rb current, relative to the Rb current."""
    if not rb_current > 0:
        raise SizerError(f"no current flows from BIAS through Rb ({rb_current:.4g} A)")
    return abs(rb_current - diode_current) / rb_current


def holds(rb_current, diode_current, tolerance=TOLERANCE):
    return imbalance(rb_current, diode_current) <= tolerance
