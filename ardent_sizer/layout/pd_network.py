from dataclasses import dataclass

import klayout.db as db

from ardent_sizer.errors import SizerError
from ardent_sizer.layout.primitives import (
    Rules, diode_array, mim_cap, new_layout, place, rect, resistor_string, substrate_ring, via_stack,
    via_stack_least, write_flat)

TOP = "pd_network"
BLOCK_GAP_UM = 1.0      # clearance between primitives that share no rule
STACK_UM = 2.0          # side of a via stack from metal 1 to metal 4


def _center_x(box, x):
    return x - box.center().x


def _square(left, bottom, side):
    return db.Box(left, bottom, left + side, bottom + side)


@dataclass
class Drawn:
    cell: object
    ports: dict                 # port -> (metal, box) for its label
    plates: dict                # Cdec's plates, where the top cell meets BIAS and VSS
    figures: dict


def draw(layout, plan, kit, name=TOP):
    """pd_network in one cell of a layout, unlabelled."""
    rules = Rules(kit, layout)
    top = layout.create_cell(name)
    gap = rules.up(rules.dbu(BLOCK_GAP_UM))
    stack = rules.up(rules.dbu(STACK_UM))

    # PRIMITIVES
    cb1 = mim_cap(layout, kit, plan.cb_side_um, plan.cb_units, landing="west", name="pd_cb1")
    cb2 = mim_cap(layout, kit, plan.cb_side_um, plan.cb_units, landing="east", name="pd_cb2")
    cdec = mim_cap(layout, kit, plan.cdec_side_um, plan.cdec_units, columns=plan.cdec_units,
                   landing="north", name="pd_cdec")
    diode = diode_array(layout, kit, plan.anode_um, plan.anode_count, name="pd_diode")
    exit_box = diode.port("exit")
    ring = substrate_ring(layout, kit, diode.extent(rules, "nwell"),
                          openings=[("east", exit_box.bottom, exit_box.top)], name="pd_ring")
    rb = resistor_string(layout, kit, plan.rb_segments * plan.rb_segment_ohm, plan.rb_segments,
                         plan.rb_width_um, name="pd_rb")

    # RF PATH
    # Cb1 and Cb2 sit side by side, so the RF path is the shared metal 4 top plate (A).
    plate_gap = max(rules("capm.2b"), rules("capm.11") - rules("capm.3"))
    cb1_at = place(top, cb1, -cb1.bbox.left, -cb1.bbox.bottom)
    cb2_at = place(top, cb2, cb1_at.bbox.right + plate_gap - cb2.bbox.left, -cb2.bbox.bottom)
    top1, top2 = cb1_at.port("top"), cb2_at.port("top")
    rect(top, rules, "m4", db.Box(top1.right - stack, top1.bottom, top2.left + stack, top1.top))
    middle = rules.down((cb1_at.bbox.right + cb2_at.bbox.left) // 2)

    # DIODE AND ANODE NODE
    # The substrate ring closes around the diode's well, so the two are placed as one.
    anode = diode.port("anode")
    clear = max(rules("capm.2b"), rules("capm.11"))
    dx, dy = rules.down(_center_x(anode, middle)), -clear - ring.bbox.top
    diode_at = place(top, diode, dx, dy)
    ring_at = place(top, ring, dx, dy)
    anode = diode_at.port("anode")
    side = max(min(stack, anode.width(), anode.height()), via_stack_least(rules))
    center = anode.center()
    a_stack = _square(rules.down(center.x - side // 2), rules.down(center.y - side // 2), side)
    via_stack(top, rules, a_stack, "m1", "m4")
    rect(top, rules, "m4", db.Box(a_stack.left, a_stack.bottom, a_stack.right, top1.bottom + stack))

    # ANODE EXIT
    # The exit crosses the substrate ring on metal 1, where the ring leaves its own metal 1 out.
    exit_box = diode_at.port("exit")
    east = ring_at.bbox.right
    rect(top, rules, "m1", db.Box(exit_box.left, exit_box.bottom, east, exit_box.top))
    exit_box = db.Box(east - exit_box.width(), exit_box.bottom, east, exit_box.top)

    # BIAS RESISTOR
    # The string hangs mirrored below the anode exit, so a long Rb never reaches under Cb.
    start = rb.port("start")
    dy = min(exit_box.center().y + start.center().y, -clear + rb.bbox.bottom)
    rb_at = place(top, rb, east + gap - rb.bbox.left, rules.down(dy), mirror=True)
    start, end = rb_at.port("start"), rb_at.port("end")
    if start.center().y == exit_box.center().y:
        rect(top, rules, "m1", db.Box(exit_box.left, exit_box.bottom, start.right, exit_box.top))
    else:
        track = rules.down(east + gap // 2 - exit_box.height() // 2)
        bottom = rules.down(start.center().y - exit_box.height() // 2)
        rect(top, rules, "m1", db.Box(exit_box.left, exit_box.bottom, track + exit_box.height(), exit_box.top))
        rect(top, rules, "m1", db.Box(track, bottom, track + exit_box.height(), exit_box.top))
        rect(top, rules, "m1", db.Box(track, bottom, start.right, bottom + exit_box.height()))
    bias_stack = _square(rb_at.bbox.right + gap, rules.down(end.center().y - stack // 2), stack)
    bias_pad = rect(top, rules, "m1", db.Box(end.left, bias_stack.bottom, bias_stack.right, bias_stack.top))
    via_stack(top, rules, bias_stack, "m1", "m4")

    # SUBSTRATE RING TO CATHODE
    # The south sides of both rings are made one metal 1 band.
    tie_metal = ring_at.port("tie")
    cathode = diode_at.port("cathode")
    rect(top, rules, "m1", db.Box(cathode.left, tie_metal.bottom, cathode.right, cathode.top))

    # DECOUPLING
    # Cdec is centred under the network, moved east if its top plate would miss the BIAS stack.
    row_bottom = min(ring_at.bbox.bottom, rb_at.bbox.bottom, bias_stack.bottom)
    landing, cdec_top = cdec.port("bottom"), cdec.port("top")
    dx = rules.down(_center_x(cdec.bbox, middle))
    dx = max(dx, bias_stack.right + stack - cdec_top.right)
    if cdec_top.left + dx > bias_stack.left:
        raise SizerError("the Cdec top plate is too narrow to reach the BIAS stack")
    cdec_at = place(top, cdec, dx, row_bottom - gap - landing.top)
    landing, cdec_top = cdec_at.port("bottom"), cdec_at.port("top")
    rect(top, rules, "m4", db.Box(bias_stack.left, cdec_top.top - stack, bias_stack.right, bias_stack.top))

    # VSS stack on the landing, centred under the ring and joined to it by a metal 1 riser
    left = max(rules.down(tie_metal.center().x - stack), landing.left)
    low, high = max(left, tie_metal.left), min(left + 2 * stack, tie_metal.right)
    if left + 2 * stack > landing.right or high - low < stack:
        raise SizerError("the substrate ring and the Cdec landing overlap too little for the VSS stack")
    vss_stack = db.Box(left, landing.bottom, left + 2 * stack, landing.top)
    via_stack(top, rules, vss_stack, "m1", "m3")
    rect(top, rules, "m1", db.Box(low, landing.bottom, high, tie_metal.top))

    rfin = rect(top, rules, "m3", cb1_at.port("bottom"))
    rfout = rect(top, rules, "m3", cb2_at.port("bottom"))
    ports = {"RFIN": ("m3", rfin), "RFOUT": ("m3", rfout), "BIAS": ("m1", bias_pad), "VSS": ("m1", vss_stack)}
    _, plate = cdec.ports["bottom"][1]
    plates = {"BIAS": ("m4", cdec_at.port("top")), "VSS": ("m3", plate.transformed(cdec_at.trans))}
    figures = {
        "cb_side_um": plan.cb_side_um, "cdec_side_um": plan.cdec_side_um,
        "cb_farads": cb1.figures["farads"], "cdec_farads": cdec.figures["farads"],
        "diode_area_um2": diode.figures["area_um2"], "diode_perim_um": diode.figures["perim_um"],
        "rb_device": rb.figures["device"], "rb_length_um": rb.figures["length_um"],
        "rb_ohm": rb.figures["total_ohm"],
        "well_width_um": ring.figures["well_width_um"], "well_height_um": ring.figures["well_height_um"],
        "ring_gap_um": ring.figures["gap_um"], "ring_width_um": ring.figures["width_um"],
        "ring_inner_perim_um": ring.figures["inner_perim_um"], "ring_squares": ring.figures["squares"],
    }
    return Drawn(top, ports, plates, figures)


def build(plan, kit, out_gds):
    """Draw pd_network from the drawn plan, label its ports and write it as one flat GDS cell."""
    layout = new_layout()
    drawn = draw(layout, plan, kit)
    return {**write_flat(layout, Rules(kit, layout), drawn.cell, drawn.ports, out_gds), **drawn.figures}
