import math
import os
from dataclasses import dataclass
from pathlib import Path

from ardent_sizer.errors import SizerError

KITS = ("sky130", "sg13g2")


# MOS FACTS

@dataclass(frozen=True)
class MosTable:
    """What the gm/ID sweep of one kit needs besides the kit's model files."""
    devices: dict           # subcircuit name to polarity, +1 for NMOS and -1 for PMOS
    finger_um: float        # drawn width of one finger
    gate_step_v: float
    drain_step_v: float
    body_bias_v: float      # highest VSB (VBS on a PMOS)
    body_step_v: float
    figures: dict           # table quantity to the model's own operating-point name


@dataclass(frozen=True)
class MosDevice:
    name: str
    polarity: int
    element: str            # model element inside the kit subcircuit, as ngspice names it
    rating_v: float         # highest VGS and VDS of the sweep


# BIAS BUFFER CHOICES

PAIRS = ("nfet", "pfet")
OUTPUT_STAGES = ("sourcing", "class_a")


@dataclass(frozen=True)
class BufferChoices:
    """A kit's choices for the two-stage Miller bias buffer, which the shared op-amp sizer reads."""
    pair: str                       # polarity of the input pair; the mirror takes the other one
    level_shift: bool               # each pair drain lifted above the mirror gate that it drives
    output: str                     # "sourcing": M6 sources the load over a fixed sink M7; "class_a": M7 sources it
    mirror_length_um: float         # the reference and every current source of the pair's polarity
    unit_current_a: float           # one finger of those sources at the sizing corner
    reference_fingers: int
    tail_fingers: int
    output_sink_a: float            # M7 where M6 sources the load; M6's least current under a class-A M7
    output_length_um: float
    output_headroom_v: float        # M6's voltage above its saturation voltage at the largest drive
    pair_gm_id: tuple
    level_shifts_v: tuple
    least_first_stage_length_um: float
    most_load_fingers: int
    saturation_margin_v: float
    sink_early_v: float             # Early voltage of a level-shift sink, whose resistor adds to it
    bypass_ratio: float             # each bypass capacitor against the gate capacitance it drives
    dc_gain_margin_db: float
    first_stage_least_db: float     # a floor only; the sum of both stages is what is held
    phase_margin_extra_deg: float   # above the row, for what the small-signal model leaves out
    gain_margin_least_db: float
    resistor_segment_ohm: float     # most per resistor segment
    shortest_segment_um: float
    mim_side_um: float
    most_cc_units: int
    sizing_corner: str

    def __post_init__(self):
        if self.pair not in PAIRS:
            raise SizerError(f"buffer choices: pair '{self.pair}' is not one of {', '.join(PAIRS)}")
        if self.output not in OUTPUT_STAGES:
            raise SizerError(f"buffer choices: output '{self.output}' is not one of {', '.join(OUTPUT_STAGES)}")
        # The network draws from BIAS to VSS, so only an output device on VDDA can source it.
        if (self.pair == "nfet") != (self.output == "sourcing"):
            raise SizerError(f"buffer choices: {'an NMOS' if self.pair == 'nfet' else 'a PMOS'} pair puts M6 on "
                             f"{'VDDA' if self.pair == 'nfet' else 'VSS'}, so its output stage must be "
                             f"{'sourcing' if self.pair == 'nfet' else 'class_a'}, not {self.output}")
        for name, value in vars(self).items():
            if name in ("pair", "output", "level_shift", "sizing_corner"):
                continue
            values = value if isinstance(value, tuple) else (value,)
            if not values or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0
                                     for v in values):
                raise SizerError(f"buffer choices: {name} must be positive numbers, not {value!r}")
        if not isinstance(self.sizing_corner, str) or not self.sizing_corner:
            raise SizerError(f"buffer choices: no sizing corner ({self.sizing_corner!r})")

    @property
    def mirror(self):
        return "pfet" if self.pair == "nfet" else "nfet"


def mos_polarity(table, name, kit):
    if name not in table.devices:
        raise SizerError(f"unknown {kit} MOS device '{name}'; the gm/ID tables cover {', '.join(table.devices)}")
    return table.devices[name]


def single_element(subckt, letter, where):
    """The one model element of a kit MOS subcircuit, however many .if branches place it."""
    names = sorted({words[0] for _, words, _ in subckt.elements if words and words[0][0].lower() == letter})
    if len(names) != 1:
        raise SizerError(f"{where}: subcircuit {subckt.name} places {len(names)} distinct {letter.upper()} "
                         f"elements, not one")
    return names[0]


# DRAWN STEPS
# The sizers and the layout take a value's drawn size from here.

def segment_length_um(kit, ohms, width_um):
    """Drawn length (the poly_rs length, Magic's l) of one res_high_po segment for its target ohms."""
    length = kit.res_high_po.length(ohms, width_um)
    grid = kit.tech.grid_um
    return round(round(length / grid) * grid, 6)


def mim_side_um(kit, farads):
    """Side of a square MIM unit of the given capacitance, floored to the grid."""
    mim = kit.mim
    side = math.sqrt(farads / mim.farad_per_um2) - mim.grow_um
    grid = kit.tech.grid_um
    return round(math.floor(side / grid + 1e-6) * grid, 6)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizerError("PDK_ROOT is not set; it must name the folder that holds the process kits")
    path = Path(root)
    if not path.is_dir():
        raise SizerError(f"PDK_ROOT={root} is not a folder")
    return path


def get_kit(name):
    if name == "sky130":
        from ardent_sizer.kits.sky130 import Sky130
        return Sky130(pdk_root())
    if name == "sg13g2":
        from ardent_sizer.kits.sg13g2 import Sg13g2
        return Sg13g2(pdk_root())
    raise SizerError(f"unknown kit '{name}'; this tool knows {', '.join(KITS)}")
