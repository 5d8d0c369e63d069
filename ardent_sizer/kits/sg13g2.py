import math
import re
from pathlib import Path

from ardent_sizer.diode import (Scope, card_branch, check_array, check_branches, corner_condition, evaluate,
                                place, read_library, read_text, spice_number)
from ardent_sizer.errors import SizerError
from ardent_sizer.kits import MosDevice, MosTable, mos_polarity, single_element

DIODE = "dpantenna"
DIODE_LIBRARY = "diodes.lib"
CORNER_KINDS = {"dio": "process", "res": "res", "cap": "cap", "mos": "MOS"}

# MOS DEVICES
# PSP 103 through OSDI takes several times as long per point as BSIM4 and the span is 3.3 V,
# so the gate step is twice that of SKY130 to hold the sweep within the CI budget. The drain
# step stays at 50 mV, because gds falls by an order of magnitude across the saturation knee.
MOS = MosTable(devices={"sg13_hv_nmos": 1, "sg13_hv_pmos": -1}, finger_um=5.0,
               gate_step_v=0.02, drain_step_v=0.05, body_bias_v=1.5, body_step_v=0.25,
               figures={"gm": "gm", "gds": "gds", "cgg": "cgg", "vdsat": "vdss", "cdg": "cdg"})
MOS_MODELS = "sg13g2_moshv_mod.lib"
MOS_OSDI = "psp103.osdi"
MOS_RATING = re.compile(r"Maximum drain-source voltage:\s*([0-9]*\.?[0-9]+)")


class Sg13g2:
    """IHP SG13G2: the dpantenna card, the corner libraries and the hv MOS devices.

    The bench header leaves the MOS corner library out until the buffer benches come,
    because those benches must also load the PSP 103 OSDI model.
    """
    name = "sg13g2"
    mos = MOS
    buffer = None                   # its choices come with the SG13G2 buffer
    series_term_rewrite = False     # dpantenna's series resistance is large and real, so it stays

    def __init__(self, root):
        self.root = Path(root) / "ihp-sg13g2"
        tech = self.root / "libs.tech"
        self.model_dir = tech / "ngspice" / "models"
        if not self.model_dir.is_dir():
            raise SizerError(f"missing kit ngspice model folder: {self.model_dir}")
        self.corner_libraries = {"dio": self.model_dir / "cornerDIO.lib",
                                 "res": self.model_dir / "cornerRES.lib",
                                 "cap": self.model_dir / "cornerCAP.lib",
                                 "mos": self.model_dir / "cornerMOShv.lib"}
        self.mos_models = self.model_dir / MOS_MODELS
        self.osdi = tech / "ngspice" / "osdi" / MOS_OSDI
        self.diode_models = self.model_dir / DIODE_LIBRARY
        self.diode_subckt = DIODE
        self.xschem_lib = tech / "xschem"
        self.diode_symbol = self.xschem_lib / "sg13g2_pr" / f"{DIODE}.sym"

    # CORNERS

    def corner_section(self, kind, corner):
        """The .lib section of one corner library, for example dio_tt or res_wcs."""
        path = self.corner_libraries[kind]
        sections = read_library(path).sections
        name = f"{kind}_{corner}"
        if name not in sections:
            known = sorted(section[len(kind) + 1:] for section in sections
                           if section.startswith(f"{kind}_") and "_" not in section[len(kind) + 1:])
            raise SizerError(f"unknown sg13g2 {CORNER_KINDS[kind]} corner '{corner}'; "
                             f"{path.name} has {', '.join(known)}")
        return sections[name]

    def corner_header(self, process, temp, res=None, cap=None, mos=False):
        """Library sections of one corner, with the process, resistor and capacitor corners apart.

        With mos, the hv MOS section of the process corner follows, and the deck must load
        the PSP 103 OSDI model (mos_control) or ngspice stops on an unknown model type.
        """
        chosen = [("dio", process), ("res", res or "typ"), ("cap", cap or "typ")]
        if mos:
            chosen.append(("mos", process))
        lines = []
        for kind, corner in chosen:
            section = self.corner_section(kind, corner)
            lines.append(f".lib {self.corner_libraries[kind]} {section.name}")
        lines.append(f".temp {temp:g}")
        return "\n".join(lines) + "\n"

    def bench_header(self, corner, vref):
        """Header of one [[corner]] of the locked limits at one VREF, as signoff hands it to a bench."""
        header = self.corner_header(corner["process"], corner["temp"], corner.get("res"), corner.get("cap"))
        return f"* {corner['name']} vref={vref:g}\n{header}.param vdd={corner['vdd']:g} vref={vref:g}\n"

    # MOS DEVICES

    def mos_device(self, name):
        """An hv MOS device of the gm/ID tables, rated at the drain-source voltage of the kit's corner library."""
        polarity = mos_polarity(MOS, name, self.name)
        subckt = read_library(self.mos_models).subckts.get(name.lower())
        if subckt is None:
            raise SizerError(f"{self.mos_models}: no subcircuit {name}")
        element = single_element(subckt, "n", subckt.where)
        library = self.corner_libraries["mos"]
        rating = MOS_RATING.search(read_text(library, "kit MOS corner library"))
        if not rating:
            raise SizerError(f"{library}: no maximum drain-source voltage in the header")
        return MosDevice(name, polarity, element.lower(), float(rating.group(1)))

    def mos_header(self, corner):
        """Library sections and temperature of one [[corner]] for an own MOS deck."""
        return self.corner_header(corner["process"], corner["temp"], corner.get("res"), corner.get("cap"),
                                  mos=True)

    def mos_control(self):
        """Control lines that must come first in an own MOS deck."""
        if not self.osdi.is_file():
            raise SizerError(f"missing kit OSDI model {self.osdi}")
        return [f"pre_osdi {self.osdi}"]

    def mos_instance(self, name, drain, gate, source, body, device, length_um):
        """One finger; the kit's subcircuits take w and l in metres."""
        return f"{name} {drain} {gate} {source} {body} {device} w={MOS.finger_um:g}u l={length_um:g}u"

    # DIODE CARD

    def diode_placement(self, anode_um):
        """Instance parameters that a netlisted dpantenna of one square anode gets.

        The kit's symbol passes l and w as drawn, and its template default (0.78u)
        must equal the subcircuit's own default (780n), so both are in metres.
        """
        text = read_text(self.diode_symbol, "kit xschem symbol")
        netlisted = re.search(r'^format="([^"]*)"', text, re.M)
        template = re.search(r'^template="([^"]*)"', text, re.M | re.S)
        if not netlisted or not template or not re.search(r"\bl=@l\b", netlisted.group(1)) \
                or not re.search(r"\bw=@w\b", netlisted.group(1)):
            raise SizerError(f"{self.diode_symbol}: the symbol does not netlist l=@l and w=@w")
        defaults = dict(re.findall(r"^(\w+)=(\S+)$", template.group(1), re.M))
        subckt = read_library(self.diode_models).subckts.get(DIODE)
        if subckt is None:
            raise SizerError(f"{self.diode_models}: no subcircuit {DIODE}")
        own = {name: value for name, value, _ in subckt.defaults}
        for name in ("l", "w"):
            try:
                drawn = spice_number(defaults[name])
            except (KeyError, ValueError):
                raise SizerError(f"{self.diode_symbol}: no default {name} in the template") from None
            if name not in own:
                raise SizerError(f"{subckt.where}: {DIODE} takes no {name}")
            listed = evaluate(own[name], lambda _: None, subckt.where)
            if not math.isclose(drawn, listed, rel_tol=1e-9):
                raise SizerError(f"{self.diode_symbol}: default {name}={defaults[name]} differs from "
                                 f"{own[name]} in {self.diode_models.name}, so the unit of {name} is unclear")
        return {"l": anode_um * 1e-6, "w": anode_um * 1e-6}

    def diode_instance(self, name, anode, cathode, anode_um):
        """One square dpantenna anode as a netlist line, l and w in metres as the kit's symbol gives them."""
        placement = self.diode_placement(anode_um)
        return f"{name} {anode} {cathode} {DIODE} l={placement['l']:.6g} w={placement['w']:.6g}"

    def placed_diodes(self, anode_um, corner):
        """The three diodes of one anode's dpantenna at one [[corner]], with their evaluated cards.

        The diode corner section is read for any parameter it sets, and it must
        include the card library.
        """
        process, _ = corner_condition(corner, self.name)
        section = self.corner_section("dio", process)
        if DIODE_LIBRARY not in [Path(include).name for include in section.includes]:
            raise SizerError(f"{self.corner_libraries['dio']}: section {section.name} "
                             f"does not include {DIODE_LIBRARY}")
        library = read_library(self.diode_models)
        scope = Scope(library.parameters, Scope(section.parameters))
        return place(library, self.diode_subckt, self.diode_placement(anode_um), scope)

    def diode(self, anode_um, count, corner):
        """Branches of count square anodes of side anode_um at one [[corner]] of the locked limits.

        Each anode is one dpantenna, which the kit builds from three diodes (area,
        perimeter and corners), each with its own card and series resistance.
        """
        anode_um, count = check_array(anode_um, count)
        _, temp = corner_condition(corner, self.name)
        anode = [card_branch(diode.card, diode.area, diode.perimeter, temp, diode.where)
                 for diode in self.placed_diodes(anode_um, corner)]
        return check_branches(tuple(anode) * count, self.diode_models)
