import klayout.db as db

from ardent_sizer.errors import SizerError
from ardent_sizer.layout import pd_buffer, pd_network
from ardent_sizer.layout.primitives import Rules, cut_at, new_layout, rect, write_flat

TOP = "predistorter"
GAP_UM = 6.0            # between the buffer's port risers and the network
PLATE_REACH_UM = 3.0    # Cdec's plates reach this far east of the VSS riser


def build(network_plan, buffer_plan, kit, currents, out_gds):
    """The network above the buffer, joined through Cdec's plates, as one flat GDS cell.

    Cdec's top plate comes down in metal 4 onto the buffer's BIAS and FB risers, and its bottom
    plate in metal 3 onto the VSS riser. The network keeps its own substrate ring and the buffer
    its guard ring, both on VSS.
    """
    layout = new_layout()
    rules = Rules(kit, layout)
    top = layout.create_cell(TOP)
    network = pd_network.draw(layout, network_plan, kit, name="pd_network")
    buffer = pd_buffer.draw(layout, buffer_plan, kit, currents, name="pd_buffer")
    top.insert(db.CellInstArray(buffer.cell.cell_index(), db.Trans()))

    # NETWORK ABOVE THE PORT RISERS
    bars = {port: box for port, (_, box) in buffer.ports.items()}
    port_top = max(box.top for box in bars.values())
    vss_x, bias_x, fb_x = (bars[port].center().x for port in ("VSS", "BIAS", "FB"))
    _, plate_top = network.plates["BIAS"]
    _, plate_bottom = network.plates["VSS"]
    dx = rules.down(vss_x + rules.dbu(PLATE_REACH_UM) - plate_top.right)
    dy = rules.up(port_top + rules.dbu(GAP_UM) - network.cell.bbox().bottom)
    if plate_top.left + dx > fb_x - rules.dbu(PLATE_REACH_UM):
        raise SizerError("predistorter: Cdec's top plate is too narrow to reach over the FB and VSS risers")
    trans = db.Trans(dx, dy)
    top.insert(db.CellInstArray(network.cell.cell_index(), trans))
    plate_top, plate_bottom = plate_top.transformed(trans), plate_bottom.transformed(trans)

    # BIAS AND FB
    width = rules.up(max(rules("m4.1"), rules.cut("via3")[0] + 2 * rules("m4.3")))
    land = port_top - rules.up(rules.cut("via3")[0] // 2 + rules("via3.5"))
    half = width // 2
    bias = rect(top, rules, "m4", db.Box(bias_x - half, land - half, bias_x - half + width, plate_top.bottom + width))
    joined = buffer.risers["FB"] + buffer.risers["BIAS"]
    rect(top, rules, "m4", db.Box(min(joined) - half, land - half, max(joined) - half + width, land - half + width))
    for x in joined:
        cut_at(top, rules, "via3", x, land)

    # VSS
    width = rules.up(max(rules("m3.1"), rules.cut("via2")[0] + 2 * rules("m3.4")))
    half = width // 2
    vss = rect(top, rules, "m3", db.Box(vss_x - half, port_top - width, vss_x - half + width, plate_bottom.bottom + width))

    # PORT LABELS
    labels = {}
    for port in ("RFIN", "RFOUT"):
        metal, box = network.ports[port]
        labels[port] = (metal, box.transformed(trans))
    labels["VREF"] = buffer.ports["VREF"]
    labels["VDDA"] = buffer.ports["VDDA"]
    labels["VSS"] = ("m3", vss)
    labels["BIAS"] = ("m4", bias)
    return write_flat(layout, rules, top, labels, out_gds)
