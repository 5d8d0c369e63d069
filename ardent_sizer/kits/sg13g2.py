import math
import re
from pathlib import Path

from ardent_sizer.diode import (Scope, card_branch, check_array, check_branches, corner_condition, evaluate,
                                place, read_library, read_text, spice_number)
from ardent_sizer.errors import SizerError

DIODE = "dpantenna"
DIODE_LIBRARY = "diodes.lib"
CORNER_KINDS = {"dio": "process", "res": "res", "cap": "cap"}


class Sg13g2:
    """IHP SG13G2: the dpantenna card and the diode, resistor and MIM capacitor corner libraries.

    The MOS corner libraries and the PSP 103 OSDI models come with the bias buffer,
    so the corner header leaves them out for now.
    """
    name = "sg13g2"
    series_term_rewrite = False     # dpantenna's series resistance is large and real, so it stays

    def __init__(self, root):
        self.root = Path(root) / "ihp-sg13g2"
        tech = self.root / "libs.tech"
        self.model_dir = tech / "ngspice" / "models"
        if not self.model_dir.is_dir():
            raise SizerError(f"missing kit ngspice model folder: {self.model_dir}")
        self.corner_libraries = {"dio": self.model_dir / "cornerDIO.lib",
                                 "res": self.model_dir / "cornerRES.lib",
                                 "cap": self.model_dir / "cornerCAP.lib"}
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

    def corner_header(self, process, temp, res=None, cap=None):
        """Library sections of one corner, with the process, resistor and capacitor corners apart."""
        chosen = (("dio", process), ("res", res or "typ"), ("cap", cap or "typ"))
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
