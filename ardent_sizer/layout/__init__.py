from ardent_sizer.kits import mim_side_um, segment_length_um
from ardent_sizer.layout.primitives import Block, diode_array, mim_cap, new_layout, resistor_string, substrate_ring

__all__ = ["Block", "diode_array", "mim_cap", "mim_side_um", "new_layout", "resistor_string",
           "segment_length_um", "substrate_ring"]
