import math
from dataclasses import dataclass

from ardent_sizer.errors import SizerError

BOLTZMANN_OVER_CHARGE = 8.617333262e-5     # V/K
ZERO_CELSIUS_K = 273.15


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + ZERO_CELSIUS_K)


@dataclass(frozen=True)
class Capacitance:
    """One depletion term of a junction, already scaled to the drawn size and temperature."""
    zero_bias_f: float
    grading: float
    potential_v: float
    fc: float

    def at(self, vj):
        """SPICE depletion capacitance, with its linear extension above fc times the potential."""
        if vj < self.fc * self.potential_v:
            return self.zero_bias_f * (1.0 - vj / self.potential_v) ** -self.grading
        f2 = (1.0 - self.fc) ** (1.0 + self.grading)
        f3 = 1.0 - self.fc * (1.0 + self.grading)
        return self.zero_bias_f / f2 * (f3 + self.grading * vj / self.potential_v)


@dataclass(frozen=True)
class Branch:
    """One SPICE diode of a kit card at a drawn size and temperature: a junction behind its series resistance."""
    saturation_a: float
    emission: float
    series_ohm: float
    knee_a: float | None            # forward knee current (ik), None where the card sets none
    transit_s: float
    capacitances: tuple[Capacitance, ...]
    temp_c: float

    @property
    def slope_v(self):
        return self.emission * thermal_voltage(self.temp_c)

    def ideal_current(self, vj):
        return self.saturation_a * math.expm1(vj / self.slope_v)

    def current(self, vj):
        """Junction current at the junction voltage, with the high-injection knee as ngspice applies it."""
        ideal = self.ideal_current(vj)
        if self.knee_a and ideal > 1e-18:
            return ideal / (1.0 + math.sqrt(ideal / self.knee_a))
        return ideal

    def depletion_f(self, vj):
        return sum(term.at(vj) for term in self.capacitances)

    def capacitance_f(self, vj):
        """Depletion plus diffusion capacitance at the junction voltage."""
        diffusion = self.transit_s * self.saturation_a * math.exp(vj / self.slope_v) / self.slope_v
        return self.depletion_f(vj) + diffusion

    def junction_voltage(self, terminal_v):
        """Junction voltage at which the branch, series resistance included, sits at a terminal voltage."""
        if self.series_ohm <= 0.0:
            return terminal_v
        low, high = min(terminal_v, 0.0) - 1.0, max(terminal_v, 0.0) + 1.0
        for _ in range(200):
            middle = 0.5 * (low + high)
            if middle + self.current(middle) * self.series_ohm > terminal_v:
                high = middle
            else:
                low = middle
        return 0.5 * (low + high)

    def terminal_current(self, terminal_v):
        return self.current(self.junction_voltage(terminal_v))


def check_branches(branches, where):
    if not branches:
        raise SizerError(f"{where}: the diode card gave no branch")
    for branch in branches:
        if not (branch.saturation_a > 0 and branch.emission > 0 and branch.series_ohm >= 0):
            raise SizerError(f"{where}: a diode branch has no positive Is and n")
    return tuple(branches)
