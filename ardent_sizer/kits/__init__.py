import os
from pathlib import Path

from ardent_sizer.errors import SizerError

KITS = ("sky130", "sg13g2")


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
