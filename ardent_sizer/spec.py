import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ardent_sizer.errors import SizerError


@dataclass(frozen=True)
class Network:
    """Drawable steps of the network, from which the sizer picks its counts."""
    anode_um: float
    max_anodes: int
    rb_segment_ohm: float
    max_rb_segments: int
    rb_width_um: float
    cb_unit_pf: float
    max_cb_units: int
    cdec_pf: float
    cdec_units: int


@dataclass(frozen=True)
class Spec:
    path: Path
    kit: str
    frequency_ghz: float
    vref_v: tuple[float, float]
    target_expansion_db: float
    network: Network


# The sparam and tran benches and the Cb and Cdec sizes hold at this carrier alone.
FREQUENCY_GHZ = 2.4

# FIELD RANGES
NETWORK_FIELDS = {
    "anode_um": (float, 1.0, 50.0),
    "max_anodes": (int, 1, 64),
    "rb_segment_ohm": (float, 100.0, 20e3),
    "max_rb_segments": (int, 1, 32),
    "rb_width_um": (float, 0.35, 5.73),
    "cb_unit_pf": (float, 0.1, 10.0),
    "max_cb_units": (int, 1, 32),
    "cdec_pf": (float, 0.5, 30.0),
    "cdec_units": (int, 1, 32),
}


def _number(table, key, kind, low, high, where):
    if key not in table:
        raise SizerError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizerError(f"{where}: '{key}' must be a number, not {value!r}")
    if kind is int and not isinstance(value, int):
        raise SizerError(f"{where}: '{key}' must be a whole number, not {value!r}")
    if not math.isfinite(value) or not low <= value <= high:
        raise SizerError(f"{where}: '{key}' = {value} lies outside {low} to {high}")
    return kind(value)


def load_spec(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizerError(f"{path}: cannot read the specification ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizerError(f"{path}: not valid TOML ({error})") from None

    known = {"kit", "frequency_ghz", "vref_v", "target_expansion_db", "network"}
    unknown = sorted(set(data) - known)
    if unknown:
        raise SizerError(f"{path}: unknown key '{unknown[0]}'")
    kit = data.get("kit")
    if not isinstance(kit, str) or not kit:
        raise SizerError(f"{path}: 'kit' must name a process kit")
    frequency = _number(data, "frequency_ghz", float, 0.1, 20.0, path)
    if frequency != FREQUENCY_GHZ:
        raise SizerError(f"{path}: 'frequency_ghz' = {frequency:g}, but the sizes and benches are "
                         f"made for {FREQUENCY_GHZ:g} GHz only")

    vref = data.get("vref_v")
    if (not isinstance(vref, list) or len(vref) != 2
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in vref)):
        raise SizerError(f"{path}: 'vref_v' must be a pair of numbers [low, high]")
    if not 0.0 < vref[0] < vref[1] < 5.0:
        raise SizerError(f"{path}: 'vref_v' = {vref} must rise and lie between 0 V and 5 V")

    target = _number(data, "target_expansion_db", float, 0.0, 10.0, path)

    table = data.get("network")
    if not isinstance(table, dict):
        raise SizerError(f"{path}: missing table [network]")
    where = f"{path} [network]"
    unknown = sorted(set(table) - set(NETWORK_FIELDS))
    if unknown:
        raise SizerError(f"{where}: unknown key '{unknown[0]}'")
    values = {key: _number(table, key, *limits, where) for key, limits in NETWORK_FIELDS.items()}

    return Spec(path=path, kit=kit, frequency_ghz=frequency,
                vref_v=(float(vref[0]), float(vref[1])), target_expansion_db=target, network=Network(**values))


def locked_corners(limits_path):
    """The [[corner]] tables of a locked limits file, by name."""
    path = Path(limits_path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SizerError(f"{path}: cannot read the limits ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizerError(f"{path}: not valid TOML ({error})") from None
    corners = data.get("corner")
    if not corners or not all(isinstance(corner, dict) and "name" in corner for corner in corners):
        raise SizerError(f"{path}: no [[corner]] with a name")
    return {corner["name"]: corner for corner in corners}
