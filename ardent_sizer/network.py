from dataclasses import dataclass

from ardent_sizer.errors import SizerError
from ardent_sizer.kits import mim_side_um, segment_length_um
from ardent_sizer.schematic import Instance, Schematic

PORTS = [("RFIN", "in"), ("RFOUT", "out"), ("BIAS", "in"), ("VSS", "inout")]


@dataclass(frozen=True)
class Drawn:
    """The network in drawable steps, shared by the schematic and the layout."""
    anode_um: float
    anode_count: int
    diode_area_um2: float
    diode_perimeter_um: float
    cb_units: int
    cb_side_um: float
    cdec_units: int
    cdec_side_um: float
    rb_segments: int
    rb_segment_ohm: float       # at tt
    rb_width_um: float
    rb_length_um: float


def rb_segment_length_um(kit, network):
    length = segment_length_um(kit, network.rb_segment_ohm, network.rb_width_um)
    if length <= 0:
        raise SizerError(f"an Rb segment of {network.rb_segment_ohm:g} ohm leaves no body at "
                         f"{network.rb_width_um} um width")
    return length


def cb_side_um(kit, network):
    return mim_side_um(kit, network.cb_unit_pf * 1e-12)


def drawn(spec, sizes, kit):
    """The network of the sizer's counts, in the specification's drawable steps."""
    network = spec.network
    anode = network.anode_um
    return Drawn(
        anode_um=anode,
        anode_count=sizes.anode_count,
        diode_area_um2=round(sizes.anode_count * anode * anode, 6),
        diode_perimeter_um=round(sizes.anode_count * 4 * anode, 6),
        cb_units=sizes.cb_units,
        cb_side_um=cb_side_um(kit, network),
        cdec_units=network.cdec_units,
        cdec_side_um=mim_side_um(kit, network.cdec_pf * 1e-12 / network.cdec_units),
        rb_segments=sizes.rb_segments,
        rb_segment_ohm=network.rb_segment_ohm,
        rb_width_um=network.rb_width_um,
        rb_length_um=rb_segment_length_um(kit, network),
    )


def _width_tag(width_um):
    return f"{width_um:.2f}".replace(".", "p")


def schematic(plan, kit):
    cells = Schematic(name="pd_network", ports=PORTS)
    devices = kit.xschem_devices.name    # as the kit's xschemrc library path resolves it
    mim = f"{devices}/cap_mim_m3_1.sym"

    def capacitor(name, top, bottom, side):
        cells.instances.append(Instance(
            mim, name, {"c0": top, "c1": bottom},
            {"model": "cap_mim_m3_1", "W": f"{side:g}", "L": f"{side:g}", "MF": "1", "spiceprefix": "X"}))

    for unit in range(plan.cb_units):
        capacitor(f"CB1_{unit + 1}", "A", "RFIN", plan.cb_side_um)
    for unit in range(plan.cb_units):
        capacitor(f"CB2_{unit + 1}", "A", "RFOUT", plan.cb_side_um)
    for unit in range(plan.cdec_units):
        capacitor(f"CDEC_{unit + 1}", "BIAS", "VSS", plan.cdec_side_um)

    for unit in range(plan.anode_count):
        cells.instances.append(Instance(
            f"{devices}/diode.sym", f"D{unit + 1}", {"d0": "A", "d1": "VSS"},
            {"model": "diode_pd2nw_05v5", "area": f"{plan.anode_um ** 2:g}",
             "perim": f"{4 * plan.anode_um:g}", "spiceprefix": "X"}))

    tag = _width_tag(plan.rb_width_um)
    nets = ["A"] + [f"RB{k}" for k in range(1, plan.rb_segments)] + ["BIAS"]
    for k in range(plan.rb_segments):
        cells.instances.append(Instance(
            f"{devices}/res_high_po_{tag}.sym", f"RB{k + 1}",
            {"P": nets[k], "M": nets[k + 1], "B": "VSS"},
            {"model": f"res_high_po_{tag}", "L": f"{plan.rb_length_um:g}", "mult": "1",
             "spiceprefix": "X"}))
    return cells
