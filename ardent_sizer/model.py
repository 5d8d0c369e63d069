import math
from collections import Counter
from dataclasses import dataclass

import numpy
from scipy.optimize import brentq

from ardent_sizer.errors import SizerError

Z0_OHM = 50.0
QUADRATURE_POINTS = 512       # per carrier period; exact for exp(x cos t) up to x = 128
ROOT_STEPS = 80
ANGLES = 2 * numpy.pi * numpy.arange(QUADRATURE_POINTS) / QUADRATURE_POINTS
COSINES = numpy.cos(ANGLES)
SINES = numpy.sin(ANGLES)


# MODIFIED BESSEL FUNCTIONS

def scaled_bessel_i(order, x):
    """exp(-x) I_order(x) for x >= 0, from I_n(x) = (1/pi) int_0^pi exp(x cos t) cos(n t) dt.

    The trapezoid rule over a whole period is exact to rounding for this integrand once the
    point count is well above x.
    """
    if x < 0:
        raise SizerError(f"Bessel argument {x} is negative")
    if x > QUADRATURE_POINTS / 4:
        raise SizerError(f"Bessel argument {x:.1f} is beyond the quadrature's reach")
    return float(numpy.mean(numpy.exp(x * (COSINES - 1.0)) * numpy.cos(order * ANGLES)))


# ONE BRANCH UNDER DRIVE

@dataclass(frozen=True)
class Drive:
    """A junction driven by v0 + v1 cos(wt): its DC current and fundamental conductance."""
    dc_a: float
    conductance_s: float


def ideal_drive(branch, v0, v1):
    """The diode law under a cosine drive, by modified Bessel functions."""
    slope = branch.slope_v
    x = abs(v1) / slope
    scale = branch.saturation_a * math.exp(v0 / slope + x)
    dc = scale * scaled_bessel_i(0, x) - branch.saturation_a
    if x < 1e-9:
        return Drive(dc, scale / slope)
    return Drive(dc, 2 * scale * scaled_bessel_i(1, x) / abs(v1))


def sampled_drive(branch, v0, v1):
    """Any junction law under a cosine drive, averaged over one period."""
    if abs(v1) < 1e-9:
        return Drive(branch.current(v0), branch.conductance_s(v0))
    current = branch.currents(v0 + v1 * COSINES)
    return Drive(float(numpy.mean(current)), float(2 * numpy.mean(current * COSINES) / v1))


# A knee this far above the largest current of the cycle changes it by under 0.1 %.
KNEE_CLEARANCE = 1e6


def junction_drive(branch, v0, v1):
    """The Bessel form for a plain exponential law, the sampled law for a knee or a recombination term."""
    if branch.recombination is None:
        peak = branch.saturation_a * math.exp(min((v0 + abs(v1)) / branch.slope_v, 700.0))
        if not branch.knee_a or branch.knee_a > KNEE_CLEARANCE * peak:
            return ideal_drive(branch, v0, v1)
    return sampled_drive(branch, v0, v1)


@dataclass(frozen=True)
class BranchState:
    junction_v0: float
    junction_v1: float
    dc_a: float
    admittance_s: complex


def swept_capacitance(branch, v0, v1, conductance_s):
    """Capacitance that the fundamental sees when the junction swings v0 + v1 cos(wt).

    The fundamental of the depletion charge over the swing is v1 times the mean of
    C(v0 + v1 cos t) 2 sin^2 t, which is C(v0) for a small swing. The diffusion charge is
    the transit time times the current, so its share is the transit time times the
    fundamental conductance.
    """
    if abs(v1) < 1e-9:
        depletion = branch.depletion_f(v0)
    else:
        depletion = float(numpy.mean(branch.depletion_over(v0 + v1 * COSINES) * 2 * SINES ** 2))
    return depletion + branch.transit_s * conductance_s


def branch_state(branch, v0, v1, omega):
    """A branch whose terminals see v0 + v1 cos(wt): the junction sits behind the series resistance.

    The junction's swing is the terminal swing divided between rs and the junction's fundamental
    conductance and capacitance, and its DC voltage carries the rectified current through rs. The
    swing is found as a fixed point, each step with the DC voltage that it implies.
    """
    def at(swing):
        vj0 = _junction_dc(branch, v0, swing)
        drive = junction_drive(branch, vj0, swing)
        junction = drive.conductance_s + 1j * omega * swept_capacitance(branch, vj0, swing, drive.conductance_s)
        share = 1.0 / (1.0 + branch.series_ohm * junction)     # of the terminal swing, across the junction
        return vj0, drive, junction * share, abs(v1) * abs(share)

    if branch.series_ohm == 0.0 or abs(v1) < 1e-12:
        vj0, drive, admittance, swing = at(abs(v1))
        return BranchState(vj0, swing, drive.dc_a, admittance)
    swing = root(lambda swing: swing - at(swing)[3], 0.0, abs(v1), tolerance=1e-9 * abs(v1))
    vj0, drive, admittance, _ = at(swing)
    return BranchState(vj0, swing, drive.dc_a, admittance)


def _junction_dc(branch, terminal_v0, swing):
    """Junction DC voltage that carries its own rectified current through rs."""
    if branch.series_ohm == 0.0:
        return terminal_v0
    return root(lambda v: v + branch.series_ohm * junction_drive(branch, v, swing).dc_a - terminal_v0,
                min(terminal_v0, 0.0) - 1.0 - swing, max(terminal_v0, 0.0) + 1.0, tolerance=1e-9)


# ROOTS

def root(function, low, high, tolerance=1e-12):
    """Zero of a rising function between low and high, by Brent's method."""
    f_low, f_high = function(low), function(high)
    if f_low == 0.0 or f_high == 0.0:
        return low if f_low == 0.0 else high
    if not f_low < 0.0 < f_high:
        raise SizerError(f"no root between {low:.4g} and {high:.4g}")

    # Reuse the ends, because brentq evaluates them again and one evaluation can solve roots of its own
    ends = {low: f_low, high: f_high}
    zero, result = brentq(lambda x: ends[x] if x in ends else function(x), low, high, xtol=tolerance,
                          maxiter=ROOT_STEPS, full_output=True, disp=False)
    if not result.converged:
        raise SizerError(f"no root found between {low:.6g} and {high:.6g} in {ROOT_STEPS} steps")
    return zero


# EQUATION (1)

def equation_one(omega, r_ohm, cj_f, cb_f, z0_ohm=Z0_OHM):
    """S21 of the T network (Cb, R parallel Cj to ground, Cb) between z0 ports.

    |S21| and its phase follow "A Study on a Predistorter Using CMOS Process Technology",
    equation (1). The phase is taken with atan2, which equals the paper's arctangent
    wherever its denominator is positive and keeps the quadrant elsewhere.
    """
    w, cb, cj, z0, r = omega, cb_f, cj_f, z0_ohm, r_ohm
    real = (w**2 * cb**2 * z0**2 - 1) / r + 2 * w**2 * cb * cj * z0 + 2 * w**2 * cb**2 * z0
    imag = 2 * w * cb * z0 / r - w**3 * cb**2 * cj * z0**2 + w * cj + 2 * w * cb
    magnitude = 2 * w**2 * cb**2 * z0 / math.hypot(real, imag)
    return magnitude, math.atan2(imag, real)


# NETWORK UNDER DRIVE

@dataclass(frozen=True)
class Network:
    branches: tuple           # diode.Branch of the drawn array
    rb_ohm: float
    cb_f: float               # each of Cb1 and Cb2
    bias_v: float
    frequency_hz: float


@dataclass(frozen=True)
class Point:
    drive_dbm: float | None   # None for the small-signal point
    anode_v0: float
    anode_v1: float
    diode_dc_a: float
    r_ohm: float              # Rb parallel with the diode's equivalent resistance
    cj_f: float               # the diode's equivalent capacitance
    s21_db: float
    s21_deg: float


def emf_amplitude(drive_dbm, z0_ohm=Z0_OHM):
    """Peak EMF of a z0 source that offers drive_dbm of available power."""
    return 2 * math.sqrt(2 * z0_ohm * 10 ** ((drive_dbm - 30) / 10))


def _diode(network, v0, v1, omega):
    dc, admittance = 0.0, 0j
    for branch, count in Counter(network.branches).items():      # an array repeats one anode's branches
        state = branch_state(branch, v0, v1, omega)
        dc += count * state.dc_a
        admittance += count * state.admittance_s
    return dc, admittance


def _anode_dc(network, swing, omega):
    """Anode DC voltage where the current through Rb equals the rectified diode current."""
    def excess(v0):
        dc = sum(count * _branch_dc(branch, v0, swing, omega) for branch, count in Counter(network.branches).items())
        return dc - (network.bias_v - v0) / network.rb_ohm
    return root(excess, -1.0 - swing, network.bias_v)


def _branch_dc(branch, v0, swing, omega):
    if branch.series_ohm == 0.0:
        return junction_drive(branch, v0, swing).dc_a
    return branch_state(branch, v0, swing, omega).dc_a


def _point(network, drive_dbm, v0, v1, omega):
    dc, admittance = _diode(network, v0, v1, omega)
    conductance = admittance.real + 1.0 / network.rb_ohm
    cj = admittance.imag / omega
    magnitude, phase = equation_one(omega, 1.0 / conductance, cj, network.cb_f)
    return Point(drive_dbm, v0, v1, dc, 1.0 / conductance, cj,
                 20 * math.log10(magnitude), math.degrees(phase))


def solve(network, drive_dbm=None):
    """The network at one available drive, or at its small-signal point when drive_dbm is None.

    The anode swing v1 is solved by fixed point: the diode's large-signal admittance at the
    present swing sets the node, and the port drive through Cb1 sets the next swing.
    """
    omega = 2 * math.pi * network.frequency_hz
    if drive_dbm is None:
        return _point(network, None, _anode_dc(network, 0.0, omega), 0.0, omega)

    emf = emf_amplitude(drive_dbm)
    port = 1.0 / (Z0_OHM + 1.0 / (1j * omega * network.cb_f))

    def next_swing(swing):
        v0 = _anode_dc(network, swing, omega)
        _, admittance = _diode(network, v0, swing, omega)
        return abs(emf * port / (2 * port + 1.0 / network.rb_ohm + admittance))

    # The diode only adds to the node's admittance, so the swing without it bounds the search.
    bound = abs(emf * port / (2 * port + 1.0 / network.rb_ohm))
    swing = root(lambda swing: swing - next_swing(swing), 0.0, bound, tolerance=1e-9 * bound)
    return _point(network, drive_dbm, _anode_dc(network, swing, omega), swing, omega)


@dataclass(frozen=True)
class Prediction:
    loss_db: float
    expansion_db: float
    phase_dev_deg: float
    small: Point
    low: Point
    high: Point


LOW_DBM = -20.0
HIGH_DBM = 10.0


def predict(network, low_dbm=LOW_DBM, high_dbm=HIGH_DBM):
    """Small-signal loss, and expansion and phase deviation from low_dbm to high_dbm."""
    small = solve(network)
    low, high = solve(network, low_dbm), solve(network, high_dbm)
    deviation = (high.s21_deg - low.s21_deg + 180.0) % 360.0 - 180.0
    return Prediction(-small.s21_db, high.s21_db - low.s21_db, deviation, small, low, high)
