from ardent_sizer.layout.primitives import (
    Block, diode_array, mim_cap, mim_side_um, new_layout, resistor_string, segment_length_um, substrate_ring)

__all__ = ["Block", "diode_array", "mim_cap", "mim_side_um", "new_layout", "resistor_string",
           "segment_length_um", "substrate_ring"]
