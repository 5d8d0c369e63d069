from pathlib import Path

import klayout.db as db

from ardent_sizer.errors import SizerError

GDS_HEADER = b"\x00\x06\x00\x02"     # HEADER record that opens every GDSII stream


def read_cell(path, cell):
    """A GDS file and one cell of it; a missing, garbled or cut-off stream or a missing cell fails."""
    path = Path(path)
    if not path.is_file():
        raise SizerError(f"no GDS at {path}")
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise SizerError(f"cannot read {path} ({error.strerror})") from None
    if head != GDS_HEADER:
        raise SizerError(f"{path} is not a GDS stream (it does not open with a HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "no reason given"
        raise SizerError(f"cannot read {path} ({reason})") from None
    top = layout.cell(cell)
    if top is None:
        held = sorted(one.name for one in layout.each_cell())
        raise SizerError(f"{path} holds no cell {cell}" + (f" (it holds {', '.join(held[:8])})" if held else ""))
    return layout, top
