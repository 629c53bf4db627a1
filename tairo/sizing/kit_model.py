import argparse
import json
import math
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from tairo.flow import corners as corner_table, ngspice, wrdata

BOLTZMANN_EV = 8.617333262e-5
CHARGE = 1.602176634e-19
VDD = 1.8
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

# One finger each, (w, l) in um. The pfet of 4/20 is for a narrow load diode.
GEOMETRIES = {
    "nfet": ((50, 8), (50, 12), (50, 16), (50, 20), (2, 4), (10, 1), (20, 2), (4, 0.5), (10, 2), (10, 8),
             (30, 10), (0.55, 20)),
    "pfet": ((20, 20), (8, 20), (4, 2), (4, 20)),
}
# The smaller pair first; pol.avt and pol.abeta are the larger pair's
MISMATCH_GEOMETRIES = {"nfet": ((4, 2), (50, 8)), "pfet": ((4, 2), (20, 20))}
MISMATCH_PAIRS = 200
MISMATCH_SEED = 130
PAIR_CANDIDATES = ((50, 8), (50, 12), (50, 16), (50, 20))
MOS_CAPACITOR = (30, 10)
CGG_SOURCE = 0.25
CGG_DRAIN = 0.4
CGG_VGS = tuple(round(0.3 + 0.02 * step, 3) for step in range(31))
CAP_GATE = tuple(round(0.05 * step, 3) for step in range(37))
CGG_STATES = ("saturated", "linear")

# EKV fit over IC 0.01 to 10, which holds the readout's devices. Outside it the kit leaves a
# constant-n EKV. Above IC 10 mobility reduction lifts the n that matches its gm/Id from about
# 1.45 to between 1.8 and 2.2 at IC 100, and below IC 0.01 the pfet's slope factor falls from
# about 2.2 to between 1.3 and 1.7 at IC 1e-4.
FIT_IC = (0.01, 10.0)
FIT_VDS = 0.9
LIFT = 0.3
SATURATED_VDS = 0.6
WEAK_IC = 0.1
STRONG_IC = 10.0
# Measured gm/Id, gms/gm and Vgs at |Vds| = 0.6 V
TABLE_IC = (0.01, 0.03, 0.1, 0.3, 1.0, 3.0, 10.0)
# Geometric midpoints of the table, where its interpolation is checked
BETWEEN_IC = (0.017, 0.055, 0.17, 0.55, 1.7, 5.5)
BIAS_IC = TABLE_IC + BETWEEN_IC
VA_IC = (0.1, 1.0, 10.0)
# The gm/Id table is taken again with the source this far above the bulk, for the devices
# whose source sits up (M8, the gain-setting diodes, the pair and its cascodes)
LIFTED_VSB = 0.6
# The sink stack of the core is fingers in series on the mirror's gate, in one of these
# counts, which the sizing study searches. The kit gives a stack of 16 fingers 10 to 18 %
# less current than a sixteenth of one finger at the same gate at IC 10, and 10 to 19 % more
# at IC 0.1, so each count is measured at each L the mirror unit may take.
STACK_COUNTS = (4, 5, 8, 10, 16)
STACK_GEOMETRIES = ((2, 4), (10, 8), (50, 16))
STACK_DRAIN = 0.3
# The pair sits at 0.15 V or less of Vds at 85 C, where its gds is twice that at 0.3 V
VA_VDS = (0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.9)
# The pfet's channel noise over 2qI peaks near IC 1, at 1.2 times its value at IC 0.1
FLICKER_IC = TABLE_IC
SWEEP_STEP = 0.005
# Ten times ngspice's abstol; smaller currents are not resolved
CURRENT_FLOOR = 1e-11
# The mismatch diodes take the nominal ispec times a master current of these IC in turn. The
# second of each pair gives gm/Id.
MASTER_UNIT = 1e-6
MISMATCH_STEP = 1.05
MISMATCH_LEVELS = (WEAK_IC, WEAK_IC * MISMATCH_STEP, STRONG_IC, STRONG_IC * MISMATCH_STEP)
# Holds each bias diode's gate at AC ground, so that the diode's own noise stays off the device
GATE_HOLD_FARAD = 1e3
# Loop gain of the probe that sets a gate for a current at a fixed drain voltage
PROBE_GAIN = 1e6
PROBE_VDS_ERROR = 1e-4
# The detector M1 and its blind copy M1r sit in deep triode, drain on source, with the source
# at vant. Each finger geometry the sizing study may take is swept in its gate at that source,
# and its channel resistance is the slope of two copies with their drains this step above and
# below the source, which cancels the drain junction's leakage.
CHANNEL_GEOMETRIES = ((3, 0.5), (3.5, 0.5), (4, 0.5), (4.5, 0.5), (5, 0.5), (5.5, 0.5), (6, 0.5), (8, 0.5),
                      (8, 1), (10, 1), (12, 1))
CHANNEL_SOURCE = 0.8
CHANNEL_STEP = 0.002
CHANNEL_GATES = tuple(round(0.9 + 0.025 * step, 4) for step in range(37))
# ngspice's default gmin of 1e-12 S on each junction would cap the channel near 1 TOhm.
# With 1e-15 S the resistances of the sweep stay three decades under that cap.
CHANNEL_GMIN = 1e-15
CHANNEL_RESISTANCE_MOST = 1e12
FORMAT = 6
RUN_TIMEOUT_S = 900


class ModelError(RuntimeError):
    pass


# EKV AND TABLES
def _ic_positive(current, m, ispec):
    if not current > 0 or not m > 0:
        raise ModelError(f"current {current} A and m {m} must both be positive")
    return current / (m * ispec)


def ekv_shape(ic):
    """gm n ut / Id of the EKV model, (1 - exp(-sqrt(IC))) / sqrt(IC)."""
    root = math.sqrt(ic)
    return -math.expm1(-root) / root


def _bracket(grid, x):
    """(index, share) with x = grid[index] + share * (grid[index + 1] - grid[index]) on a rising
    grid, share held at 0 or 1 outside it."""
    if len(grid) < 2:
        raise ModelError(f"a table of {len(grid)} points cannot be interpolated")
    if x <= grid[0]:
        return 0, 0.0
    if x >= grid[-1]:
        return len(grid) - 2, 1.0
    index = int(np.searchsorted(grid, x, side="right")) - 1
    return index, (x - grid[index]) / (grid[index + 1] - grid[index])


def _along(grid, values, x):
    index, share = _bracket(grid, x)
    return values[index] + share * (values[index + 1] - values[index])


@dataclass(frozen=True)
class Geometry:
    kind: str
    w: float
    l: float
    vt0: float
    n: float
    n_body: float
    ispec: float
    va_weak: float
    va_strong: float
    ut: float
    # (ic, kf, af) and (ic, channel noise over 2qI)
    flicker_points: tuple = ()
    white_points: tuple = ()
    # (ic, gm_id, gms_gm, vgs) of the saturated device, rising in ic
    table: tuple = ()
    # (ic, vds, va) on a full grid of ic and vds
    va_table: tuple = ()
    # (ic, cgs, cgd, cgb) per um^2 of the saturated device, rising in ic
    capacitance_table: tuple = ()
    # The gm/Id table with the source LIFTED_VSB above the bulk
    lifted_table: tuple = ()
    # (fingers, ic, share): a stack's current over its count's share of one finger's at the
    # same gate, rising in ic for each count
    stack_table: tuple = ()

    @property
    def ispec_square(self):
        return self.ispec * self.l / self.w

    def ic(self, current, m=1):
        return _ic_positive(current, m, self.ispec)

    def _table_column(self, column):
        if len(self.table) < 2:
            raise ModelError(f"{self.kind} {self.w:g}/{self.l:g} has no gm/Id table")
        return [math.log(point[0]) for point in self.table], [point[column] for point in self.table]

    def ekv_gm_id(self, current, m=1):
        """gm/Id of the EKV fit, one slope factor n at every IC."""
        return ekv_shape(self.ic(current, m)) / (self.n * self.ut)

    def _lift(self, vsb):
        """The share of the way from the table to the lifted table, held at its ends."""
        if vsb <= 0 or not self.lifted_table:
            return 0.0
        return min(vsb / LIFTED_VSB, 1.0)

    def _slope_in(self, table, ic):
        grid = [math.log(point[0]) for point in table]
        slopes = [ekv_shape(point[0]) / (self.ut * point[1]) for point in table]
        return _along(grid, slopes, math.log(ic))

    def slope(self, current, m=1, vsb=0.0):
        """Local slope factor, the n that gives the measured gm/Id in the EKV expression. It is
        linear in log IC between the table points and held at the end values outside them, and
        linear in the source's lift between the two tables."""
        ic = self.ic(current, m)
        self._table_column(1)
        found = self._slope_in(self.table, ic)
        share = self._lift(vsb)
        if share:
            found += share * (self._slope_in(self.lifted_table, ic) - found)
        return found

    def gm_id(self, current, m=1, vsb=0.0):
        """Measured gm/Id of the saturated device. Outside the table the slope factor is held,
        so gm/Id keeps the EKV shape there."""
        return ekv_shape(self.ic(current, m)) / (self.ut * self.slope(current, m, vsb))

    def gms_gm(self, current, m=1, vsb=0.0):
        """(gm + gmbs + gds) / gm of the saturated device, linear in log IC, held outside, and
        linear in the source's lift between the two tables."""
        grid, values = self._table_column(2)
        at = math.log(self.ic(current, m))
        found = _along(grid, values, at)
        share = self._lift(vsb)
        if share:
            lifted = _along([math.log(point[0]) for point in self.lifted_table],
                            [point[2] for point in self.lifted_table], at)
            found += share * (lifted - found)
        return found

    def ekv_vgs(self, current, vsb=0.0, m=1):
        """Vgs of the EKV fit, at |Vds| = 0.9 V."""
        root = math.sqrt(self.ic(current, m))
        return (self.vt0 + (self.n_body - 1) * vsb
                + 2 * self.n * self.ut * math.log(math.expm1(root)))

    def vgs(self, current, vsb=0.0, m=1):
        """Vgs of the EKV fit plus its difference from the measured Vgs of the saturated device,
        that difference linear in log IC between the table points and held outside them."""
        ic = self.ic(current, m)
        grid, measured = self._table_column(3)
        differences = [value - self.ekv_vgs(point[0] * self.ispec) for point, value in zip(self.table, measured)]
        return self.ekv_vgs(current, vsb, m) + _along(grid, differences, math.log(ic))

    def capacitances(self, current, m=1):
        """(Cgs, Cgd, Cgb) per um^2 of the saturated device, each linear in log IC between the
        table points and held outside them."""
        if len(self.capacitance_table) < 2:
            raise ModelError(f"{self.kind} {self.w:g}/{self.l:g} has no capacitance table")
        grid = [math.log(point[0]) for point in self.capacitance_table]
        at = math.log(self.ic(current, m))
        return tuple(_along(grid, [point[column] for point in self.capacitance_table], at)
                     for column in (1, 2, 3))

    def stack_share(self, current, fingers, m=1):
        """The current of a stack of fingers in series over its count's share of one finger's
        at the same gate, current being one finger's, linear in log IC and held."""
        if len(self.stack_table) < 2:
            raise ModelError(f"{self.kind} {self.w:g}/{self.l:g} has no stack table")
        points = [point[1:] for point in self.stack_table if point[0] == fingers]
        if len(points) < 2:
            raise ModelError(f"{self.kind} {self.w:g}/{self.l:g} has no stack of {fingers} fingers; "
                             f"the model measures {sorted({point[0] for point in self.stack_table})}")
        grid = [math.log(point[0]) for point in points]
        return _along(grid, [point[1] for point in points], math.log(self.ic(current, m)))

    def va(self, current, m=1, vds=SATURATED_VDS):
        """Early voltage Id / gds, linear in log IC and in |Vds| between the table points and held
        at the end values outside them."""
        if not self.va_table:
            raise ModelError(f"{self.kind} {self.w:g}/{self.l:g} has no early-voltage table")
        ics = sorted({point[0] for point in self.va_table})
        voltages = sorted({point[1] for point in self.va_table})
        values = {(point[0], point[1]): point[2] for point in self.va_table}
        index, share = _bracket([math.log(ic) for ic in ics], math.log(self.ic(current, m)))
        rows = [_along(voltages, [values[(ic, voltage)] for voltage in voltages], vds)
                for ic in ics[index:index + 2]]
        return rows[0] + share * (rows[1] - rows[0])


@dataclass(frozen=True)
class Channel:
    """One finger in deep triode, its drain at its source and the source CHANNEL_SOURCE above
    the bulk. gates rise, each with its channel resistance. thermal is the channel's noise
    current over 4kT/R and cgd the gate-drain capacitance, both at the top gate."""
    kind: str
    w: float
    l: float
    source: float
    gates: tuple
    resistances: tuple
    thermal: float
    cgd: float

    def resistance(self, gate):
        """The channel resistance at a gate voltage, its log linear in the gate between the
        points. A gate outside the measured stretch fails."""
        if len(self.gates) < 2:
            raise ModelError(f"{self.kind} channel {self.w:g}/{self.l:g} has no resistance table")
        if not self.gates[0] - 1e-9 <= gate <= self.gates[-1] + 1e-9:
            raise ModelError(f"{self.kind} channel {self.w:g}/{self.l:g}: gate {gate:g} V is outside the "
                             f"measured {self.gates[0]:g} to {self.gates[-1]:g} V")
        logs = [math.log(value) for value in self.resistances]
        return math.exp(_along(self.gates, logs, gate))

    def gate_at(self, resistance):
        """The gate voltage that gives a channel resistance, inside the measured stretch."""
        low, high = min(self.resistances), max(self.resistances)
        if not low <= resistance <= high:
            raise ModelError(f"{self.kind} channel {self.w:g}/{self.l:g}: {resistance:.3g} Ohm is outside "
                             f"the measured {low:.3g} to {high:.3g} Ohm")
        logs = [math.log(value) for value in self.resistances]
        # The resistance falls as the gate rises
        return float(np.interp(math.log(resistance), logs[::-1], self.gates[::-1]))


def vg_curve(vg, vt0, n, ispec, ut):
    """EKV drain current against gate voltage, source at the bulk."""
    root = np.logaddexp(0.0, (np.asarray(vg, dtype=float) - vt0) / (2 * n * ut))
    return ispec * root ** 2


def fit_ekv(vg, current, ut, window=FIT_IC):
    """vt0, n and ispec of Id = ispec ln^2(1 + exp((Vg - vt0) / (2 n ut))) fitted in log Id
    over the points whose IC lies in the window. Returns (vt0, n, ispec, rms log error)."""
    vg = np.asarray(vg, dtype=float)
    current = np.asarray(current, dtype=float)
    usable = current > CURRENT_FLOOR
    if usable.sum() < 10:
        raise ModelError(f"fewer than ten currents above {CURRENT_FLOOR} A to fit")
    vg, current = vg[usable], current[usable]
    order = np.argsort(vg)
    vg, current = vg[order], current[order]
    log_current = np.log(current)

    # Start from the steepest slope and the current where gm/Id has halved
    slope = np.gradient(log_current, vg)
    steepest = int(np.argmax(slope))
    n = 1 / (ut * slope[steepest])
    past = np.nonzero((np.arange(len(vg)) > steepest) & (slope < slope[steepest] / 2))[0]
    if not n > 0.5 or len(past) == 0:
        raise ModelError("the sweep has no weak-inversion slope to start the fit from")
    # gm/Id halves near IC = 2.5
    ispec = current[past[0]] / 2.5
    vt0 = float(np.interp(np.log(math.log(2) ** 2 * ispec), log_current, vg))
    start = np.array([vt0, n, math.log(ispec)])

    def residual(parameters, points):
        model = vg_curve(vg[points], parameters[0], parameters[1], math.exp(parameters[2]), ut)
        return np.log(model) - log_current[points]

    def fit_window(log_ispec, guess):
        ic = current / math.exp(log_ispec)
        points = (ic >= window[0]) & (ic <= window[1])
        if points.sum() < 8:
            raise ModelError(f"only {points.sum()} points in IC {window[0]} to {window[1]}")
        result = least_squares(residual, guess, args=(points,), x_scale=[0.1, 0.1, 1.0])
        if not result.success:
            raise ModelError(f"EKV fit did not converge ({result.message})")
        return result.x, points

    # The window is set by the fitted ispec itself. Where the kit's slope factor drifts across
    # the window, as the pfet's does, plain iteration swings between two windows, and we then
    # bisect in log ispec for the window that returns its own ispec.
    rising = falling = None
    log_ispec = start[2]
    for _ in range(12):
        fitted, chosen = fit_window(log_ispec, start)
        step = fitted[2] - log_ispec
        if abs(step) < 1e-4:
            start = fitted
            break
        if step > 0:
            rising = (log_ispec, fitted, chosen)
        else:
            falling = (log_ispec, fitted, chosen)
        start = fitted
        log_ispec = fitted[2]
        if rising and falling:
            for _ in range(40):
                if abs(rising[0] - falling[0]) < 1e-4:
                    break
                middle = 0.5 * (rising[0] + falling[0])
                fitted, points = fit_window(middle, start)
                if fitted[2] > middle:
                    rising = (middle, fitted, points)
                else:
                    falling = (middle, fitted, points)
            start, chosen = rising[1], rising[2]
            break
    else:
        raise ModelError("EKV fit window did not settle")
    rms = float(np.sqrt(np.mean(residual(start, chosen) ** 2)))
    vt0, n, ispec = float(start[0]), float(start[1]), float(math.exp(start[2]))
    if not (n > 0.5 and ispec > 0 and math.isfinite(vt0)):
        raise ModelError(f"EKV fit gave vt0 {vt0}, n {n}, ispec {ispec}")
    return vt0, n, ispec, rms


def vg_at_current(vg, current, target):
    """Gate voltage at which a rising current curve reaches target, by interpolation in log Id."""
    vg = np.asarray(vg, dtype=float)
    current = np.asarray(current, dtype=float)
    above = np.nonzero(current >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise ModelError(f"the sweep does not cross {target:.3e} A")
    index = above[0]
    low, high = current[index - 1], current[index]
    if not low > 0:
        raise ModelError(f"the sweep does not cross {target:.3e} A from a positive current")
    share = math.log(target / low) / math.log(high / low)
    return float(vg[index - 1] + share * (vg[index] - vg[index - 1]))


# FLICKER
def _around(points, ic):
    """The points (ic, ...) on each side of ic and the share of the way from the
    lower to the upper in log IC, held at 0 or 1 outside them."""
    points = sorted(points)
    if not points:
        raise ModelError("no noise points")
    if not ic > 0:
        raise ModelError(f"IC {ic} must be positive")
    if len(points) == 1:
        return points[0], points[0], 0.0
    index, share = _bracket([math.log(point[0]) for point in points], math.log(ic))
    return points[index], points[index + 1], share


def _log_between(low, high, share):
    return math.exp(math.log(low) + share * (math.log(high) - math.log(low)))


# POLARITY AND CORNER
@dataclass(frozen=True)
class Polarity:
    kind: str
    geometries: tuple
    avt: float
    abeta: float
    mismatch: tuple = ()
    cgg_table: tuple = ()
    cap_table: tuple = ()
    channels: tuple = ()

    def channel(self, w, l):
        for channel in self.channels:
            if math.isclose(channel.w, w, rel_tol=1e-9) and math.isclose(channel.l, l, rel_tol=1e-9):
                return channel
        raise ModelError(f"the {self.kind} channel {w:g}/{l:g} was not measured; the model has "
                         f"{', '.join(f'{c.w:g}/{c.l:g}' for c in self.channels) or 'none'}")

    def geometry(self, w, l):
        for geometry in self.geometries:
            if math.isclose(geometry.w, w, rel_tol=1e-9) and math.isclose(geometry.l, l, rel_tol=1e-9):
                return geometry
        raise ModelError(f"{self.kind} {w}/{l} was not extracted")

    def _nearest(self, l, points, what):
        """The extracted geometry nearest to l in log L that has the points, the
        widest at that L; a tie in log L goes to the longer L."""
        if not l > 0:
            raise ModelError(f"L {l} must be positive")
        candidates = [geometry for geometry in self.geometries if getattr(geometry, points)]
        if not candidates:
            raise ModelError(f"{self.kind} has no {what} data")
        return min(candidates, key=lambda geometry: (abs(math.log(geometry.l / l)), -geometry.l, -geometry.w))

    def flicker(self, l, ic):
        """(kf, af) of the nearest extracted geometry, log kf and af linear in log IC."""
        low, high, share = _around(self._nearest(l, "flicker_points", "flicker").flicker_points, ic)
        return _log_between(low[1], high[1], share), low[2] + share * (high[2] - low[2])

    def white(self, l, ic):
        """Channel thermal noise over 2qI of the geometry that flicker() takes, its log
        linear in log IC."""
        low, high, share = _around(self._nearest(l, "white_points", "thermal noise").white_points, ic)
        return _log_between(low[1], high[1], share)

    def cgg(self, l, vgs, state):
        """Gate capacitance per um^2 of a W = 50 pair candidate, source 0.25 V above the bulk."""
        if self.kind != "nfet" or not self.cgg_table:
            raise ModelError(f"cgg is extracted for the nfet only, not the {self.kind}")
        if state not in CGG_STATES:
            raise ModelError(f"state {state!r} is not one of {CGG_STATES}")
        for length, curves in self.cgg_table:
            if math.isclose(length, l, rel_tol=1e-9):
                return _interpolate_inside(CGG_VGS, curves[CGG_STATES.index(state)], vgs, "vgs")
        raise ModelError(f"cgg was not extracted at L = {l}")

    def cap(self, v):
        """MOS capacitor per um^2, gate at v, source, drain and bulk at 0."""
        if self.kind != "nfet" or not self.cap_table:
            raise ModelError(f"the MOS capacitor is extracted for the nfet only, not the {self.kind}")
        return _interpolate_inside(CAP_GATE, self.cap_table, v, "gate voltage")


def _interpolate_inside(grid, values, x, what):
    if not grid[0] - 1e-9 <= x <= grid[-1] + 1e-9:
        raise ModelError(f"{what} {x} V is outside the extracted {grid[0]} to {grid[-1]} V")
    return float(np.interp(x, grid, values))


@dataclass(frozen=True)
class CornerModel:
    name: str
    process: str
    temp_c: float
    ut: float
    nfet: Polarity
    pfet: Polarity
    checks: tuple = ()
    seconds: float = 0.0


def thermal_voltage(temp_c):
    return BOLTZMANN_EV * (temp_c + 273.15)


# NGSPICE RUNS


def _tag(kind, index):
    return f"{kind[0]}{index}"


def _fit_geometries(kind):
    """The extracted geometries, then the mismatch geometries that are not among them."""
    extra = [geometry for geometry in MISMATCH_GEOMETRIES[kind] if geometry not in GEOMETRIES[kind]]
    return list(GEOMETRIES[kind]) + extra


def _instance(name, drain, gate, source, bulk, kind, w, l):
    return f"X{name} {drain} {gate} {source} {bulk} {DEVICES[kind]} w={w} l={l} mult=1"


def _header(title, library_lines):
    return [title, library_lines.rstrip("\n"), f"Vdd vdd 0 {VDD}"]


def _control(commands):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *commands,
            ".endc", ".end"]


def sweep_deck(library_lines):
    """EKV and body-effect sweeps. The swept voltage is the gate-to-bulk magnitude of both
    polarities."""
    lines = _header("kit model gate sweeps", library_lines)
    lines += [
        "Vg gn 0 0", f"Bgp gp 0 v = {VDD} - v(gn)",
        f"Vdn dn 0 {FIT_VDS}", f"Vdnl dnl 0 {LIFT + FIT_VDS}", f"Vsnl snl 0 {LIFT}",
        f"Vdp dp 0 {VDD - FIT_VDS}", f"Vdpl dpl 0 {VDD - LIFT - FIT_VDS}", f"Vspl spl 0 {VDD - LIFT}",
    ]
    vectors = []
    for kind in DEVICES:
        for index, (w, l) in enumerate(_fit_geometries(kind)):
            tag = _tag(kind, index)
            if kind == "nfet":
                lines += [f"Vs{tag} s{tag} 0 0", _instance(tag, "dn", "gn", f"s{tag}", "0", kind, w, l),
                          f"Vs{tag}l s{tag}l snl 0", _instance(f"{tag}l", "dnl", "gn", f"s{tag}l", "0", kind, w, l)]
            else:
                lines += [f"Vs{tag} vdd s{tag} 0", _instance(tag, "dp", "gp", f"s{tag}", "vdd", kind, w, l),
                          f"Vs{tag}l spl s{tag}l 0", _instance(f"{tag}l", "dpl", "gp", f"s{tag}l", "vdd", kind, w, l)]
            vectors += [f"i(Vs{tag})", f"i(Vs{tag}l)"]
    lines += _control([f"dc Vg 0 {VDD} {SWEEP_STEP}", "wrdata sweep.txt " + " ".join(vectors)])
    return "\n".join(lines) + "\n", vectors


def mismatch_deck(library_lines, ispecs):
    """Every device of the mismatch pairs as a diode with its own copy of one master current,
    each instance drawing its own numbers. ispecs maps (kind, (w, l)) to the nominal ispec.
    Returns the deck and the gate nodes, one a device."""
    lines = _header("kit model mismatch pairs", library_lines)
    steps = ", ".join(f"{position}, {value:g}" for position, value in enumerate(MISMATCH_LEVELS))
    lines += [f".option seed={MISMATCH_SEED}", "Vlevel level 0 0",
              f"Bmaster 0 master i = {MASTER_UNIT} * pwl(v(level), {steps})", "Vmaster master 0 0"]
    nodes = []
    for kind in DEVICES:
        for index, (w, l) in enumerate(MISMATCH_GEOMETRIES[kind]):
            gain = ispecs[(kind, (w, l))] / MASTER_UNIT
            for device in range(2 * MISMATCH_PAIRS):
                tag = f"{kind[0]}{index}_{device}"
                if kind == "nfet":
                    lines += [f"F{tag} vdd g{tag} Vmaster {gain:.9e}",
                              _instance(tag, f"g{tag}", f"g{tag}", "0", "0", kind, w, l)]
                else:
                    lines += [f"F{tag} g{tag} 0 Vmaster {gain:.9e}",
                              _instance(tag, f"g{tag}", f"g{tag}", "vdd", "vdd", kind, w, l)]
                nodes.append(f"g{tag}")
    # wrdata with the 1600 names takes longer than the sweep, so it writes all vectors
    lines += _control([f"dc Vlevel 0 {len(MISMATCH_LEVELS) - 1} 1", "wrdata mismatch.txt all"])
    return "\n".join(lines) + "\n", nodes


def _bias_name(kind, index, step):
    return f"{_tag(kind, index)}_{step}"


def bias_deck(library_lines, ispecs):
    """Diodes at set currents and the devices they bias at |Vds| = 0.6 V, then at the other
    drain voltages of the early-voltage table, the gate-capacitance devices and the MOS
    capacitor. ispecs maps (kind, index) to the fitted ispec."""
    lines = _header("kit model bias points", library_lines)
    lines += [f"Vdn dn 0 {SATURATED_VDS} ac 1", f"Vdp dp 0 {VDD - SATURATED_VDS}"]
    lines += [f"Vstack dstack 0 {STACK_DRAIN}", f"Vsln sln 0 {LIFTED_VSB}", f"Vdln dln 0 {LIFTED_VSB + SATURATED_VDS}",
              f"Vslp slp 0 {VDD - LIFTED_VSB}", f"Vdlp dlp 0 {VDD - LIFTED_VSB - SATURATED_VDS}"]
    others = [vds for vds in VA_VDS if vds != SATURATED_VDS]
    for position, vds in enumerate(others):
        lines += [f"Vdn{position} dn{position} 0 {vds}", f"Vdp{position} dp{position} 0 {VDD - vds}"]
    scalars = []
    devices = []
    for kind in DEVICES:
        model = DEVICES[kind]
        for index, (w, l) in enumerate(GEOMETRIES[kind]):
            for step, ic in enumerate(BIAS_IC):
                name = _bias_name(kind, index, step)
                current = ic * ispecs[(kind, index)]
                rail = "0" if kind == "nfet" else "vdd"
                feed = f"vdd g{name}" if kind == "nfet" else f"g{name} 0"
                lines += [f"I{name} {feed} {current:.6e}",
                          _instance(f"d{name}", f"g{name}", f"g{name}", rail, rail, kind, w, l),
                          f"C{name} g{name} {rail} {GATE_HOLD_FARAD}"]
                scalars += [(f"vg_{name}", f"v(g{name})"),
                            (f"did_{name}", f"@m.xd{name}.m{model}[id]"),
                            (f"dgm_{name}", f"@m.xd{name}.m{model}[gm]")]
                # Only the flicker devices reach the noise output, through a sense source each
                if ic in FLICKER_IC:
                    drain = f"u{name}"
                    lines.append(f"Vm{name} dn {drain} 0" if kind == "nfet" else f"Vm{name} {drain} dp 0")
                    devices.append((name, model))
                else:
                    drain = "dn" if kind == "nfet" else "dp"
                lines.append(_instance(f"u{name}", drain, f"g{name}", rail, rail, kind, w, l))
                scalars += [(f"{quantity}_{name}", f"@m.xu{name}.m{model}[{part}]")
                            for quantity, part in (("uid", "id"), ("ugm", "gm"), ("ugmbs", "gmbs"),
                                                   ("ugds", "gds"))]
                if ic in TABLE_IC:
                    scalars += [(f"u{part}_{name}", f"@m.xu{name}.m{model}[{part}]")
                                for part in ("cgs", "cgd", "cgb")]
                    # The same current through a diode and a device with their sources lifted
                    lifted, drain = ("sln", "dln") if kind == "nfet" else ("slp", "dlp")
                    feed = f"vdd h{name}" if kind == "nfet" else f"h{name} 0"
                    lines += [f"Il{name} {feed} {current:.6e}",
                              _instance(f"h{name}", f"h{name}", f"h{name}", lifted, rail, kind, w, l),
                              _instance(f"w{name}", drain, f"h{name}", lifted, rail, kind, w, l)]
                    scalars += [(f"vh_{name}", f"v(h{name})")]
                    if kind == "nfet" and (w, l) in STACK_GEOMETRIES:
                        for count in STACK_COUNTS:
                            below = "0"
                            for finger in range(count):
                                top = "dstack" if finger == count - 1 else f"k{count}{name}_{finger}"
                                lines.append(_instance(f"k{count}{name}_{finger}", top, f"g{name}", below,
                                                       rail, kind, w, l))
                                below = top
                            scalars.append((f"kid{count}_{name}", f"@m.xk{count}{name}_{count - 1}.m{model}[id]"))
                    scalars += [(f"w{part}_{name}", f"@m.xw{name}.m{model}[{part}]")
                                for part in ("id", "gm", "gmbs", "gds")]
                if ic not in VA_IC:
                    continue
                for position, _ in enumerate(others):
                    drain = f"dn{position}" if kind == "nfet" else f"dp{position}"
                    lines.append(_instance(f"v{name}_{position}", drain, f"g{name}", rail, rail, kind, w, l))
                    scalars += [(f"vid_{name}_{position}", f"@m.xv{name}_{position}.m{model}[id]"),
                                (f"vgds_{name}_{position}", f"@m.xv{name}_{position}.m{model}[gds]")]

    # Every flicker device's drain current reaches out through a chain of unit transresistances
    for position, (name, _) in enumerate(devices):
        below = "0" if position == 0 else f"sum{position - 1}"
        node = "out" if position == len(devices) - 1 else f"sum{position}"
        lines.append(f"H{name} {node} {below} Vm{name} 1")

    lines += [f"Vcs cs 0 {CGG_SOURCE}", f"Vcd cd 0 {CGG_SOURCE + CGG_DRAIN}"]
    capacitances = []
    for length_index, (w, l) in enumerate(PAIR_CANDIDATES):
        for state in CGG_STATES:
            drain = "cd" if state == "saturated" else "cs"
            for step, vgs in enumerate(CGG_VGS):
                name = f"c{length_index}{state[0]}{step}"
                lines += [f"V{name} g{name} 0 dc {CGG_SOURCE + vgs:.4f} ac 1",
                          _instance(name, drain, f"g{name}", "cs", "0", "nfet", w, l)]
                capacitances.append(name)
    for step, gate in enumerate(CAP_GATE):
        name = f"k{step}"
        lines += [f"V{name} g{name} 0 dc {gate:.4f} ac 1",
                  _instance(name, "0", f"g{name}", "0", "0", "nfet", *MOS_CAPACITOR)]
        capacitances.append(name)

    # Looking up 1500 values one by one after the op takes longer than the runs, so the deck
    # saves only what is read and prints the whole op plot. The flicker parts must be saved by
    # name too, or .save drops them from the noise plot.
    flicker = [f"onoise.m.xu{name}.m{model}.1overf" for name, model in devices]
    thermal = [f"onoise.m.xu{name}.m{model}.id" for name, model in devices]
    saved = [expression for _, expression in scalars]
    saved += [f"i(V{name})" for name in capacitances] + flicker + thermal
    lines += [".save " + " ".join(saved[start:start + 10]) for start in range(0, len(saved), 10)]
    commands = ["op", "print all > op.txt"]
    # ngspice makes one point of "ac lin 2"
    commands += ["ac lin 3 1k 3k"]
    commands += [f"let cap_{name} = -imag(i(V{name})) / (2 * pi * real(frequency))" for name in capacitances]
    commands.append("wrdata cgg.txt " + " ".join(f"cap_{name}" for name in capacitances))
    commands += ["noise v(out) Vdn dec 1 1 100 1", "setplot noise1",
                 "wrdata noise.txt " + " ".join(flicker + thermal)]
    lines += _control(commands)
    return "\n".join(lines) + "\n", scalars, capacitances, flicker + thermal


def channel_deck(library_lines):
    """Each channel geometry in deep triode at CHANNEL_SOURCE, as two copies with their drains
    CHANNEL_STEP above and below the source for the gate sweep, and a third with its drain held
    on its source through a sense source. The sense currents reach out through a chain of unit
    transresistances, as in the bias deck."""
    lines = _header("kit model detector channels", library_lines)
    lines += [f".option gmin={CHANNEL_GMIN:g}", f"Vgate gate 0 {VDD} ac 1", f"Vsource source 0 {CHANNEL_SOURCE}",
              f"Vabove above 0 {CHANNEL_SOURCE + CHANNEL_STEP}", f"Vbelow below 0 {CHANNEL_SOURCE - CHANNEL_STEP}"]
    currents, capacitances, totals, flickers = [], [], [], []
    for index, (w, l) in enumerate(CHANNEL_GEOMETRIES):
        tag = f"t{index}"
        lines += [f"Va{tag} above a{tag} 0", _instance(f"{tag}a", f"a{tag}", "gate", "source", "0", "nfet", w, l),
                  f"Vb{tag} below b{tag} 0", _instance(f"{tag}b", f"b{tag}", "gate", "source", "0", "nfet", w, l),
                  f"Vn{tag} source n{tag} 0", _instance(f"{tag}n", f"n{tag}", "gate", "source", "0", "nfet", w, l)]
        below = "0" if index == 0 else f"sum{index - 1}"
        node = "out" if index == len(CHANNEL_GEOMETRIES) - 1 else f"sum{index}"
        lines.append(f"H{tag} {node} {below} Vn{tag} 1")
        device = f"m.x{tag}n.m{DEVICES['nfet']}"
        currents += [f"i(Va{tag})", f"i(Vb{tag})"]
        capacitances.append(f"@{device}[cgd]")
        totals.append(f"onoise.{device}")
        flickers.append(f"onoise.{device}.1overf")
    saved = currents + capacitances + totals + flickers
    lines += [".save " + " ".join(saved[start:start + 10]) for start in range(0, len(saved), 10)]
    step = round(CHANNEL_GATES[1] - CHANNEL_GATES[0], 6)
    lines += _control(["op", "print all > op.txt",
                       f"dc Vgate {CHANNEL_GATES[0]} {CHANNEL_GATES[-1]} {step}",
                       "wrdata channel.txt " + " ".join(currents),
                       "noise v(out) Vgate dec 1 1 100 1", "setplot noise1",
                       "wrdata noise.txt " + " ".join(totals + flickers)])
    return "\n".join(lines) + "\n", currents, capacitances, totals + flickers


def _printed(expression):
    """The name under which print all shows a saved vector."""
    match = re.fullmatch(r"v\((\S+)\)", expression)
    return match.group(1) if match else expression


def run_ngspice(folder, deck, outputs):
    """Runs one deck in folder with one thread. Stale outputs are removed first."""
    try:
        ngspice.run(folder, deck, outputs=outputs, timeout=RUN_TIMEOUT_S)
    except ngspice.NgspiceError as error:
        raise ModelError(f"ngspice failed: {error}") from None


def read_table(path, vectors):
    """A wrdata file whose columns after the scale are exactly vectors, in order."""
    names, data = wrdata.read(path, ModelError)
    if [name.lower() for name in names[1:]] != [name.lower() for name in vectors]:
        raise ModelError(f"{path}: columns are not the {len(vectors)} vectors asked for")
    return data[:, 0], data[:, 1:]


def read_scalars(path, names):
    """Lines 'name = number' from ngspice print, every line parsed, every name present."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise ModelError(f"{path}: cannot read ({failure.strerror})") from None
    except UnicodeDecodeError:
        raise ModelError(f"{path}: not text") from None
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ModelError(f"{path}: line {number} is not 'name = number': {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"{path}: line {number} is not a number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}: line {number} is not finite")
        found[match.group(1).lower()] = value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ModelError(f"{path}: {len(missing)} values missing, first {missing[0]}")
    return {name: found[name.lower()] for name in names}


# EXTRACTION STEPS
def _corner(name):
    try:
        table = corner_table.study_corners()
        if name not in table:
            raise ModelError(f"corner {name!r} is not one of {list(table)}")
        process, temp_c = table[name]
        nominal = corner_table.deck_lines(process, temp_c)
        mismatch = corner_table.deck_lines(f"{process}_mm", temp_c)
    except corner_table.CornerError as error:
        raise ModelError(str(error)) from None
    return process, float(temp_c), nominal, mismatch


def fit_sweeps(vg, currents, ut):
    """Per (kind, index) of the fit geometries: vt0, n, ispec, rms log error and n_body."""
    found = {}
    column = 0
    for kind in DEVICES:
        for index, (w, l) in enumerate(_fit_geometries(kind)):
            grounded = np.abs(currents[:, column])
            lifted = np.abs(currents[:, column + 1])
            column += 2
            try:
                vt0, n, ispec, rms = fit_ekv(vg, grounded, ut)
                target = WEAK_IC * ispec
                n_body = (vg_at_current(vg, lifted, target) - vg_at_current(vg, grounded, target)) / LIFT
            except ModelError as error:
                raise ModelError(f"{kind} {w}/{l}: {error}") from None
            found[(kind, index)] = {"vt0": vt0, "n": n, "ispec": ispec, "fit_rms": rms, "n_body": n_body}
    return found


def mismatch_figures(gates, ispecs):
    """avt, abeta and their sigmas per mismatch geometry from the diodes' gate voltages, one row
    a level of MISMATCH_LEVELS and one column a device. ispecs maps (kind, (w, l)) to the
    nominal ispec."""
    gates = np.asarray(gates, dtype=float)
    devices = sum(len(MISMATCH_GEOMETRIES[kind]) for kind in DEVICES) * 2 * MISMATCH_PAIRS
    if gates.shape != (len(MISMATCH_LEVELS), devices):
        raise ModelError(f"the mismatch table is {gates.shape}, not {len(MISMATCH_LEVELS)} levels "
                         f"of {devices} devices")
    results = {}
    column = 0
    for kind in DEVICES:
        results[kind] = []
        for w, l in MISMATCH_GEOMETRIES[kind]:
            block = gates[:, column:column + 2 * MISMATCH_PAIRS]
            column += 2 * MISMATCH_PAIRS
            low, _, high, step = block if kind == "nfet" else VDD - block
            rise = step - high
            if np.any(rise <= 0):
                raise ModelError(f"mismatch {kind} {w}/{l}: a diode's Vgs does not rise with its current")
            gm_id = math.log(MISMATCH_STEP) / rise
            offsets = low[0::2] - low[1::2]
            # The current ratio at a common gate is gm/Id times the Vgs difference at IC 10, and
            # its Vt part is gm/Id times the offset found in weak inversion
            betas = 0.5 * (gm_id[0::2] + gm_id[1::2]) * (offsets - (high[0::2] - high[1::2]))
            area = math.sqrt(w * l)
            sigma_vgs = float(np.std(offsets, ddof=1))
            sigma_beta = float(np.std(betas, ddof=1))
            results[kind].append({"w": w, "l": l, "pairs": MISMATCH_PAIRS, "ispec": ispecs[(kind, (w, l))],
                                  "sigma_dvgs": sigma_vgs, "sigma_dbeta": sigma_beta,
                                  "avt": sigma_vgs * area, "abeta": sigma_beta * area})
    return results


def bias_figures(values, capacitance, flicker_data, ispecs, thermal=None):
    """The gm/Id and early-voltage tables, flicker points, the op check rows, the cgg curves and
    the MOS capacitor. ispecs maps (kind, index) to the fitted ispec."""
    per_geometry = {}
    checks = []
    flicker_column = 0
    others = [vds for vds in VA_VDS if vds != SATURATED_VDS]
    for kind in DEVICES:
        for index, (w, l) in enumerate(GEOMETRIES[kind]):
            entry = {"table": [], "va": [], "flicker": [], "capacitances": [], "lifted": [], "stack": []}
            where = f"{kind} {w}/{l}"
            for step, ic in enumerate(BIAS_IC):
                name = _bias_name(kind, index, step)
                gate = values[f"vg_{name}"]
                vgs = gate if kind == "nfet" else VDD - gate
                diode = abs(values[f"did_{name}"])
                current = abs(values[f"uid_{name}"])
                gm, gmbs, gds = (values[f"{part}_{name}"] for part in ("ugm", "ugmbs", "ugds"))
                if not (diode > 0 and current > 0 and gm > 0 and gmbs >= 0 and gds > 0):
                    raise ModelError(f"{where} at IC {ic}: id {current}, gm {gm}, gmbs {gmbs}, gds {gds}")
                checks.append({"kind": kind, "w": w, "l": l, "bias": "diode", "ic": ic,
                               "current": diode, "vgs": vgs, "gm_id": values[f"dgm_{name}"] / diode})
                checks.append({"kind": kind, "w": w, "l": l, "bias": "saturated", "ic": ic,
                               "current": current, "vgs": vgs, "gm_id": gm / current})
                if ic in TABLE_IC:
                    entry["table"].append({"ic": current / ispecs[(kind, index)], "gm_id": gm / current,
                                           "gms_gm": (gm + gmbs + gds) / gm, "vgs": vgs})
                    # ngspice gives the transcapacitances as -dQg/dV. A short saturated device
                    # shows a Cgd of about -0.2 % of its Cgs, which is taken as zero.
                    found = {part: -values[f"u{part}_{name}"] / (w * l) for part in ("cgs", "cgd", "cgb")}
                    if not (found["cgs"] > 0 and min(found["cgd"], found["cgb"]) > -0.01 * found["cgs"]):
                        raise ModelError(f"{where} at IC {ic}: capacitances {found} per um^2")
                    found = {part: max(value, 0.0) for part, value in found.items()}
                    entry["capacitances"].append({"ic": current / ispecs[(kind, index)], **found})
                    lifted = abs(values[f"wid_{name}"])
                    gm_l, gmbs_l, gds_l = (values[f"w{part}_{name}"] for part in ("gm", "gmbs", "gds"))
                    if not (lifted > 0 and gm_l > 0 and gmbs_l >= 0 and gds_l > 0):
                        raise ModelError(f"{where} at IC {ic}, source lifted: id {lifted}, gm {gm_l}, "
                                         f"gmbs {gmbs_l}, gds {gds_l}")
                    if kind == "nfet" and (w, l) in STACK_GEOMETRIES:
                        for count in STACK_COUNTS:
                            stacked = abs(values[f"kid{count}_{name}"])
                            if not stacked > 0:
                                raise ModelError(f"{where} at IC {ic}: the stack of {count} carries {stacked} A")
                            entry["stack"].append({"fingers": count, "ic": diode / ispecs[(kind, index)],
                                                   "share": stacked * count / diode})
                    gate = values[f"vh_{name}"]
                    entry["lifted"].append({"ic": lifted / ispecs[(kind, index)], "gm_id": gm_l / lifted,
                                            "gms_gm": (gm_l + gmbs_l + gds_l) / gm_l,
                                            "vgs": gate - LIFTED_VSB if kind == "nfet" else VDD - LIFTED_VSB - gate})
                if ic in VA_IC:
                    entry["va"].append({"ic": ic, "vds": SATURATED_VDS, "va": current / gds})
                    for position, vds in enumerate(others):
                        drained = abs(values[f"vid_{name}_{position}"])
                        conductance = values[f"vgds_{name}_{position}"]
                        if not (drained > 0 and conductance > 0):
                            raise ModelError(f"{where} at IC {ic}, |Vds| {vds} V: id {drained}, gds {conductance}")
                        entry["va"].append({"ic": ic, "vds": vds, "va": drained / conductance})
                if ic in FLICKER_IC:
                    spectrum = flicker_data[:, flicker_column]
                    flicker_column += 1
                    if np.any(spectrum <= 0):
                        raise ModelError(f"{where} at IC {ic}: no flicker noise")
                    density = (spectrum / gm) ** 2
                    point = {"ic": ic, "kf": float(density[0] * w * l),
                             "af": float(math.log10(density[0] / density[-1]) / 2)}
                    if thermal is None:
                        raise ModelError(f"{where} at IC {ic}: no thermal noise")
                    channel = thermal[:, flicker_column - 1]
                    if np.any(channel <= 0):
                        raise ModelError(f"{where} at IC {ic}: no thermal noise")
                    point["white"] = float(np.mean(channel ** 2) / (2 * CHARGE * current))
                    entry["flicker"].append(point)
            entry["va"].sort(key=lambda point: (point["ic"], point["vds"]))
            rising = [point["ic"] for point in entry["table"]]
            if any(high <= low for low, high in zip(rising, rising[1:])):
                raise ModelError(f"{where}: the saturated current does not rise with the diode's")
            per_geometry[(kind, index)] = entry

    row = capacitance[0]
    candidates = len(PAIR_CANDIDATES) * len(CGG_STATES) * len(CGG_VGS)
    if np.any(row <= 0):
        raise ModelError("a gate capacitance is not positive")
    cgg = []
    position = 0
    for w, l in PAIR_CANDIDATES:
        curves = []
        for _ in CGG_STATES:
            curves.append([float(value) / (w * l) for value in row[position:position + len(CGG_VGS)]])
            position += len(CGG_VGS)
        cgg.append({"l": l, "saturated": curves[0], "linear": curves[1]})
    area = MOS_CAPACITOR[0] * MOS_CAPACITOR[1]
    cap = [float(value) / area for value in row[candidates:]]
    return per_geometry, checks, cgg, cap


# EXTRACTION
def run_sweeps(library_lines, folder, ut):
    text, vectors = sweep_deck(library_lines)
    run_ngspice(folder, text, ["sweep.txt"])
    vg, currents = read_table(Path(folder) / "sweep.txt", vectors)
    return fit_sweeps(vg, currents, ut)


def run_mismatch(library_lines, folder, ispecs):
    """Gate voltages of every mismatch diode at the MISMATCH_LEVELS, one column a device."""
    folder = Path(folder)
    text, nodes = mismatch_deck(library_lines, ispecs)
    run_ngspice(folder, text, ["mismatch.txt"])
    return read_mismatch(folder / "mismatch.txt", nodes)


def read_mismatch(path, nodes):
    """The columns of the gate nodes from a wrdata file of all vectors, one row a master level."""
    names, data = wrdata.read(path, ModelError)
    columns = {name.lower(): position for position, name in enumerate(names)}
    missing = [node for node in nodes if node.lower() not in columns]
    if missing:
        raise ModelError(f"{path}: {len(missing)} gate nodes missing, first {missing[0]}")
    if len(data) != len(MISMATCH_LEVELS) or not np.allclose(data[:, 0], range(len(MISMATCH_LEVELS))):
        raise ModelError(f"{path}: the sweep is not the {len(MISMATCH_LEVELS)} master levels")
    return data[:, [columns[node.lower()] for node in nodes]]


def run_bias(library_lines, folder, ispecs):
    folder = Path(folder)
    text, scalars, capacitances, flicker = bias_deck(library_lines, ispecs)
    run_ngspice(folder, text, ["op.txt", "cgg.txt", "noise.txt"])
    found = read_scalars(folder / "op.txt", [_printed(expression) for _, expression in scalars])
    values = {name: found[_printed(expression)] for name, expression in scalars}
    _, capacitance = read_table(folder / "cgg.txt", [f"cap_{name}" for name in capacitances])
    frequency, noise = read_table(folder / "noise.txt", flicker)
    if not np.allclose(frequency[[0, -1]], [1.0, 100.0]):
        raise ModelError(f"{folder}/noise.txt: frequencies are not 1 Hz to 100 Hz")
    # The flicker columns come first, then the channel thermal parts in the same order
    half = noise.shape[1] // 2
    return bias_figures(values, capacitance, noise[:, :half], ispecs, thermal=noise[:, half:])


def channel_figures(temp_c, gates, currents, capacitances, noise):
    """Per channel geometry its resistance over the gate sweep, from the top gate down to the
    last resolved point, its noise over 4kT/R and its Cgd at the top gate. currents holds the
    drain currents of the copies above and below the source, two columns a geometry; noise
    the devices' total densities, then their flicker parts, one column each."""
    gates = np.asarray(gates, dtype=float)
    if len(gates) != len(CHANNEL_GATES) or not np.allclose(gates, CHANNEL_GATES, atol=1e-6):
        raise ModelError(f"the channel sweep is not the gates {CHANNEL_GATES[0]} to {CHANNEL_GATES[-1]} V")
    count = len(CHANNEL_GEOMETRIES)
    currents = np.asarray(currents, dtype=float)
    noise = np.asarray(noise, dtype=float)
    if currents.shape != (len(gates), 2 * count) or noise.ndim != 2 or noise.shape[1] != 2 * count:
        raise ModelError(f"the channel tables have {currents.shape[1:]} and {noise.shape[1:]} columns, "
                         f"not {2 * count} each")
    kelvin = temp_c + 273.15
    found = []
    for index, (w, l) in enumerate(CHANNEL_GEOMETRIES):
        where = f"nfet channel {w:g}/{l:g}"
        # Two equal currents, past the channel's reach, give an infinite resistance
        with np.errstate(divide="ignore"):
            resistance = 2 * CHANNEL_STEP / (currents[:, 2 * index] - currents[:, 2 * index + 1])
        kept = []
        # From the top gate down, until the channel leaves the resolved range
        for gate, value in zip(gates[::-1], resistance[::-1]):
            if not 0 < value <= CHANNEL_RESISTANCE_MOST:
                break
            kept.append((float(gate), float(value)))
        kept.reverse()
        if len(kept) < 2 or kept[-1][0] != float(gates[-1]):
            raise ModelError(f"{where}: the resistance at the top gate is {resistance[-1]:.3g} Ohm")
        if any(high[1] >= low[1] for low, high in zip(kept, kept[1:])):
            raise ModelError(f"{where}: the resistance does not fall as the gate rises")
        total, flicker = noise[:, index], noise[:, count + index]
        power = float(np.mean(total ** 2 - flicker ** 2))
        thermal = power * kept[-1][1] / (4 * BOLTZMANN_EV * CHARGE * kelvin)
        if not thermal > 0:
            raise ModelError(f"{where}: no channel noise")
        # ngspice gives the transcapacitance -dQg/dVd
        cgd = -capacitances[index]
        if not cgd > 0:
            raise ModelError(f"{where}: Cgd is {cgd:.3g} F")
        found.append({"w": w, "l": l, "source": CHANNEL_SOURCE, "gates": [gate for gate, _ in kept],
                      "resistances": [value for _, value in kept], "thermal": thermal, "cgd": cgd})
    return found


def run_channels(library_lines, folder, temp_c):
    folder = Path(folder)
    text, currents, capacitances, noise = channel_deck(library_lines)
    run_ngspice(folder, text, ["op.txt", "channel.txt", "noise.txt"])
    found = read_scalars(folder / "op.txt", capacitances)
    gates, swept = read_table(folder / "channel.txt", currents)
    frequency, spectra = read_table(folder / "noise.txt", noise)
    if not np.allclose(frequency[[0, -1]], [1.0, 100.0]):
        raise ModelError(f"{folder}/noise.txt: frequencies are not 1 Hz to 100 Hz")
    return channel_figures(temp_c, gates, swept, [found[name] for name in capacitances], spectra)


def channel_op(corner, folder, w, l, fingers, points):
    """The channel resistance of a device written as a schematic writes it, fingers of W and L
    with m, at each (gate, expected resistance). Two copies at each gate take equal currents
    of opposite sign into their drains, each set to move the drain CHANNEL_STEP off the source
    at the expected resistance, and their drains' difference over twice the current is the
    resistance. ngspice's own gmin is kept."""
    if not points:
        raise ModelError("no gate levels to check")
    library = _corner(corner)[2]
    lines = _header("detector channel op", library)
    lines.append(f"Vsource source 0 {CHANNEL_SOURCE}")
    commands = ["op"]
    names = []
    for index, (gate, expected) in enumerate(points):
        if not (expected > 0 and math.isfinite(expected)):
            raise ModelError(f"expected resistance {expected!r} at {gate:g} V is not positive")
        current = CHANNEL_STEP / expected
        lines += [f"Vg{index} g{index} 0 {gate}", f"Ia{index} 0 a{index} {current:.6e}",
                  f"Ib{index} b{index} 0 {current:.6e}"]
        for side in "ab":
            lines.append(f"XM{side}{index} {side}{index} g{index} source 0 {DEVICES['nfet']} "
                         f"L={l:g} W={w:g} nf=1 m={fingers}")
        commands += [f"let above{index} = v(a{index})", f"let below{index} = v(b{index})"]
        names += [f"above{index}", f"below{index}"]
    lines += _control(commands + ["print " + " ".join(names) + " > op.txt"])
    folder = Path(folder)
    run_ngspice(folder, "\n".join(lines) + "\n", ["op.txt"])
    found = read_scalars(folder / "op.txt", names)
    return [(found[f"above{index}"] - found[f"below{index}"]) / (2 * CHANNEL_STEP / expected)
            for index, (_, expected) in enumerate(points)]


def mismatch_lines(corner):
    """The deck lines of the corner's mismatch library section."""
    return _corner(corner)[3]


def _va_at(points, ic):
    return next(point["va"] for point in points if point["ic"] == ic and point["vds"] == SATURATED_VDS)


def extract(corner, run_dir, jobs=2):
    """Extracts the model of one corner with ngspice runs in run_dir, writes run_dir/model.json
    and returns the CornerModel. jobs is the number of ngspice runs at once, one or two."""
    began = time.monotonic()
    process, temp_c, nominal, mismatch = _corner(corner)
    if shutil.which("ngspice") is None:
        raise ModelError("ngspice is not on the PATH")
    if jobs not in (1, 2):
        raise ModelError(f"jobs must be 1 or 2, not {jobs}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "model.json").unlink(missing_ok=True)
    ut = thermal_voltage(temp_c)

    fits = run_sweeps(nominal, run_dir / "sweep", ut)
    bias_ispecs = {(kind, index): fits[(kind, index)]["ispec"]
                   for kind in DEVICES for index in range(len(GEOMETRIES[kind]))}
    ispecs = {(kind, geometry): fits[(kind, index)]["ispec"]
              for kind in DEVICES for index, geometry in enumerate(_fit_geometries(kind))}
    if jobs == 2:
        with ThreadPoolExecutor(max_workers=1) as pool:
            pending = pool.submit(run_mismatch, mismatch, run_dir / "mismatch", ispecs)
            per_geometry, checks, cgg, cap = run_bias(nominal, run_dir / "bias", bias_ispecs)
            gates = pending.result()
    else:
        per_geometry, checks, cgg, cap = run_bias(nominal, run_dir / "bias", bias_ispecs)
        gates = run_mismatch(mismatch, run_dir / "mismatch", ispecs)
    mismatch_results = mismatch_figures(gates, ispecs)
    channels = run_channels(nominal, run_dir / "channel", temp_c)

    data = {"format": FORMAT, "name": corner, "process": process, "temp_c": temp_c, "ut": ut,
            "library": nominal.split()[1], "seed": MISMATCH_SEED}
    for kind in DEVICES:
        geometries = []
        for index, (w, l) in enumerate(GEOMETRIES[kind]):
            fit = fits[(kind, index)]
            entry = per_geometry[(kind, index)]
            geometries.append({"w": w, "l": l, "vt0": fit["vt0"], "n": fit["n"], "n_body": fit["n_body"],
                               "ispec": fit["ispec"], "fit_rms": fit["fit_rms"],
                               "va_weak": _va_at(entry["va"], WEAK_IC), "va_strong": _va_at(entry["va"], STRONG_IC),
                               "flicker": entry["flicker"], "table": entry["table"], "va_table": entry["va"],
                               "capacitances": entry["capacitances"], "lifted": entry["lifted"],
                               "stack": entry["stack"]})
        larger = mismatch_results[kind][-1]
        data[kind] = {"geometries": geometries, "mismatch": mismatch_results[kind],
                      "avt": larger["avt"], "abeta": larger["abeta"]}
    data["nfet"]["cgg"] = {"vgs": list(CGG_VGS), "curves": cgg}
    data["nfet"]["channels"] = channels
    data["pfet"]["channels"] = []
    data["nfet"]["cap"] = {"v": list(CAP_GATE), "c": cap}
    data["checks"] = checks
    data["seconds"] = round(time.monotonic() - began, 1)
    (run_dir / "model.json").write_text(json.dumps(data, indent=1) + "\n")
    return from_data(data, run_dir / "model.json")


# JSON
def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise ModelError(f"{path}: cannot read ({failure.strerror})") from None
    except UnicodeDecodeError:
        raise ModelError(f"{path}: not text") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not valid JSON ({error})") from None
    return from_data(data, path)


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where} is not a finite number: {value!r}")
    return float(value)


def _gm_table(points, where):
    table = tuple(tuple(_number(point[key], f"{where} table {key}") for key in ("ic", "gm_id", "gms_gm", "vgs"))
                  for point in points)
    if len(table) < 2:
        raise ModelError(f"{where}: the gm/Id table has {len(table)} points")
    if any(ic <= 0 or gm_id <= 0 or gms_gm < 1 for ic, gm_id, gms_gm, _ in table):
        raise ModelError(f"{where}: a gm/Id table value is out of range")
    if any(high[0] <= low[0] for low, high in zip(table, table[1:])):
        raise ModelError(f"{where}: the gm/Id table does not rise in IC")
    return table


def _va_table(points, where):
    table = tuple(tuple(_number(point[key], f"{where} va_table {key}") for key in ("ic", "vds", "va"))
                  for point in points)
    ics = sorted({point[0] for point in table})
    voltages = sorted({point[1] for point in table})
    if (len(ics) < 2 or len(voltages) < 2 or len(table) != len(ics) * len(voltages)
            or len({point[:2] for point in table}) != len(table)):
        raise ModelError(f"{where}: the early-voltage table is not a full grid of IC and |Vds|")
    if any(ic <= 0 or va <= 0 for ic, _, va in table):
        raise ModelError(f"{where}: an early-voltage table value is out of range")
    return table


def _capacitance_table(points, where):
    table = tuple(tuple(_number(point[key], f"{where} capacitances {key}") for key in ("ic", "cgs", "cgd", "cgb"))
                  for point in points)
    if len(table) < 2:
        raise ModelError(f"{where}: the capacitance table has {len(table)} points")
    if any(ic <= 0 or cgs <= 0 or cgd < 0 or cgb < 0 for ic, cgs, cgd, cgb in table):
        raise ModelError(f"{where}: a capacitance table value is out of range")
    if any(high[0] <= low[0] for low, high in zip(table, table[1:])):
        raise ModelError(f"{where}: the capacitance table does not rise in IC")
    return table


def _stack_table(points, where):
    table = []
    for point in points:
        fingers = point["fingers"]
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise ModelError(f"{where}: a stack's finger count is {fingers!r}")
        table.append((fingers, _number(point["ic"], f"{where} stack ic"),
                      _number(point["share"], f"{where} stack share")))
    if any(ic <= 0 or not 0 < share <= 1.5 for _, ic, share in table):
        raise ModelError(f"{where}: a stack share is out of range")
    for count in sorted({point[0] for point in table}):
        rising = [ic for fingers, ic, _ in table if fingers == count]
        if any(high <= low for low, high in zip(rising, rising[1:])):
            raise ModelError(f"{where}: the stack of {count} fingers does not rise in IC")
    return tuple(table)


def _channel(kind, entry, source):
    where = f"{source}: {kind} channel"
    values = {key: _number(entry[key], f"{where} {key}") for key in ("w", "l", "source", "thermal", "cgd")}
    where = f"{where} {values['w']:g}/{values['l']:g}"
    gates = tuple(_number(value, f"{where} gate") for value in entry["gates"])
    resistances = tuple(_number(value, f"{where} resistance") for value in entry["resistances"])
    if len(gates) < 2 or len(gates) != len(resistances):
        raise ModelError(f"{where}: {len(gates)} gates and {len(resistances)} resistances")
    if any(high <= low for low, high in zip(gates, gates[1:])):
        raise ModelError(f"{where}: the gates do not rise")
    if any(value <= 0 for value in resistances) or any(high >= low for low, high in zip(resistances, resistances[1:])):
        raise ModelError(f"{where}: the resistance does not fall as the gate rises")
    if min(values[key] for key in ("w", "l", "thermal", "cgd")) <= 0:
        raise ModelError(f"{where}: a value is out of range")
    return Channel(kind=kind, gates=gates, resistances=resistances, **values)


def from_data(data, source="model data"):
    try:
        if data["format"] != FORMAT:
            raise ModelError(f"{source}: format {data['format']!r}, expected {FORMAT}; "
                             "extract the model again")
        ut = _number(data["ut"], "ut")
        polarities = {}
        for kind in DEVICES:
            section = data[kind]
            geometries = []
            for entry in section["geometries"]:
                values = {key: _number(entry[key], f"{kind} {key}")
                          for key in ("w", "l", "vt0", "n", "n_body", "ispec", "va_weak", "va_strong")}
                points = tuple((_number(point["ic"], "flicker ic"), _number(point["kf"], "kf"),
                                _number(point["af"], "af")) for point in entry["flicker"])
                white = tuple((_number(point["ic"], "flicker ic"), _number(point["white"], "white"))
                              for point in entry["flicker"])
                if any(point[1] <= 0 for point in white):
                    raise ModelError(f"{source}: {kind} {values['w']}/{values['l']} has a thermal noise out of range")
                if values["ispec"] <= 0 or values["n"] <= 0 or any(point[1] <= 0 for point in points):
                    raise ModelError(f"{source}: {kind} {values['w']}/{values['l']} has a value out of range")
                where = f"{source}: {kind} {values['w']:g}/{values['l']:g}"
                table = _gm_table(entry["table"], where)
                va_table = _va_table(entry["va_table"], where)
                capacitance_table = _capacitance_table(entry["capacitances"], where)
                lifted_table = _gm_table(entry["lifted"], f"{where} lifted")
                stack_table = _stack_table(entry["stack"], where)
                geometries.append(Geometry(kind=kind, ut=ut, flicker_points=points, white_points=white, table=table,
                                           va_table=va_table, capacitance_table=capacitance_table,
                                           lifted_table=lifted_table, stack_table=stack_table, **values))
            if not geometries:
                raise ModelError(f"{source}: {kind} has no geometries")
            cgg_table, cap_table = (), ()
            if kind == "nfet":
                if [round(_number(v, "cgg vgs"), 6) for v in section["cgg"]["vgs"]] != list(CGG_VGS):
                    raise ModelError(f"{source}: cgg grid differs from {CGG_VGS[0]} to {CGG_VGS[-1]} V")
                cgg_table = tuple(
                    (_number(curve["l"], "cgg l"),
                     tuple(tuple(_number(v, "cgg") for v in curve[state]) for state in CGG_STATES))
                    for curve in section["cgg"]["curves"])
                if any(len(values) != len(CGG_VGS) for _, curves in cgg_table for values in curves):
                    raise ModelError(f"{source}: a cgg curve has the wrong length")
                if [round(_number(v, "cap v"), 6) for v in section["cap"]["v"]] != list(CAP_GATE):
                    raise ModelError(f"{source}: MOS capacitor grid differs")
                cap_table = tuple(_number(v, "cap") for v in section["cap"]["c"])
                if len(cap_table) != len(CAP_GATE):
                    raise ModelError(f"{source}: MOS capacitor curve has the wrong length")
            channels = tuple(_channel(kind, entry, source) for entry in section["channels"])
            polarities[kind] = Polarity(
                kind=kind, geometries=tuple(geometries),
                avt=_number(section["avt"], f"{kind} avt"), abeta=_number(section["abeta"], f"{kind} abeta"),
                mismatch=tuple(dict(entry) for entry in section["mismatch"]),
                cgg_table=cgg_table, cap_table=cap_table, channels=channels)
        return CornerModel(name=str(data["name"]), process=str(data["process"]),
                           temp_c=_number(data["temp_c"], "temp_c"), ut=ut,
                           nfet=polarities["nfet"], pfet=polarities["pfet"],
                           checks=tuple(dict(row) for row in data.get("checks", [])),
                           seconds=float(data.get("seconds", 0.0)))
    except ModelError:
        raise
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ModelError(f"{source}: garbled model ({type(error).__name__}: {error})") from None


# CHECK AGAINST THE OP
def check_errors(model):
    """Rows of the ngspice op of single devices against geom.vgs() and geom.gm_id(), then
    against the EKV fit alone: (kind, w, l, bias, ic, vgs error in V, gm/Id error as a fraction,
    EKV vgs error, EKV gm/Id error)."""
    rows = []
    for check in model.checks:
        geometry = getattr(model, check["kind"]).geometry(check["w"], check["l"])
        current = check["current"]
        rows.append((check["kind"], check["w"], check["l"], check["bias"], check["ic"],
                     geometry.vgs(current) - check["vgs"], geometry.gm_id(current) / check["gm_id"] - 1,
                     geometry.ekv_vgs(current) - check["vgs"], geometry.ekv_gm_id(current) / check["gm_id"] - 1))
    return rows


def worst(rows, column):
    """The row with the largest magnitude in column."""
    if not rows:
        raise ModelError("no rows to pick the worst from")
    return max(rows, key=lambda row: abs(row[column]))


# PROBE
@dataclass(frozen=True)
class Probe:
    """One device of the kit at a set current. vds is |Vds| in V, or None for a diode, and vsb
    lifts the source above the bulk. A current given as IC (ic True) is taken on the model's
    ispec of the geometry."""
    kind: str
    w: float
    l: float
    current: float
    vds: float = None
    vsb: float = 0.0
    ic: bool = False

    @property
    def label(self):
        current = f"{self.current:g}ic" if self.ic else f"{self.current:g}"
        drain = "diode" if self.vds is None else f"{self.vds:g}"
        return f"{self.kind}:{self.w:g}/{self.l:g}:{current}:{drain}:{self.vsb:g}"


def parse_probe(text):
    """KIND:W/L:CURRENT[:VDS[:VSB]], CURRENT in A or with a trailing ic, VDS a number or diode,
    0.6 V when left out."""
    fields = text.strip().split(":")
    try:
        if not 3 <= len(fields) <= 5 or fields[0] not in DEVICES:
            raise ValueError
        w, l = (float(value) for value in fields[1].split("/"))
        ic = fields[2].lower().endswith("ic")
        current = float(fields[2][:-2] if ic else fields[2])
        vds = SATURATED_VDS if len(fields) < 4 else None if fields[3] == "diode" else float(fields[3])
        vsb = float(fields[4]) if len(fields) == 5 else 0.0
    except ValueError:
        raise ModelError(f"probe {text!r} is not KIND:W/L:CURRENT[:VDS[:VSB]]") from None
    values = (w, l, current) + (() if vds is None else (vds,))
    if not all(math.isfinite(value) and value > 0 for value in values) or not 0 <= vsb < VDD:
        raise ModelError(f"probe {text!r} has a value out of range")
    return Probe(fields[0], w, l, current, vds, vsb, ic)


def probe_deck(library_lines, probes, currents):
    """Each probe device with its current fed into the drain. A diode takes its gate from the
    drain. Otherwise a high-gain source drives the gate until the drain sits |Vds| from the
    source, so a device in triode is set by current as well."""
    lines = _header("kit model probes", library_lines)
    names = []
    for index, (point, current) in enumerate(zip(probes, currents)):
        tag = f"p{index}"
        model = DEVICES[point.kind]
        if point.kind == "nfet":
            rail = "0"
            lines += [f"Vs{tag} s{tag} 0 {point.vsb}", f"I{tag} vdd d{tag} {current:.6e}"]
        else:
            rail = "vdd"
            lines += [f"Vs{tag} vdd s{tag} {point.vsb}", f"I{tag} d{tag} 0 {current:.6e}"]
        if point.vds is None:
            gate = f"d{tag}"
        else:
            gate = f"g{tag}"
            target = f"Vr{tag} r{tag} s{tag} {point.vds}" if point.kind == "nfet" else f"Vr{tag} s{tag} r{tag} {point.vds}"
            lines += [target, f"E{tag} g{tag} s{tag} d{tag} r{tag} {PROBE_GAIN:g}"]
        lines.append(_instance(tag, f"d{tag}", gate, f"s{tag}", rail, point.kind, w=point.w, l=point.l))
        names += [f"v({gate})", f"v(s{tag})", f"v(d{tag})"]
        names += [f"@m.x{tag}.m{model}[{part}]" for part in ("id", "gm", "gmbs", "gds")]
    lines += [".save " + " ".join(names[start:start + 10]) for start in range(0, len(names), 10)]
    lines += _control(["op", "print all > probe.txt"])
    return "\n".join(lines) + "\n", names


def probe(corner, folder, probes, model):
    """The kit's Vgs, |Vds|, gm/Id, (gm + gmbs + gds) / gm and Id / gds at each probe, with the
    model's figures beside them. model gives the ispec of a probe set by IC."""
    if not probes:
        raise ModelError("no probes")
    library = _corner(corner)[2]
    currents = [point.current * getattr(model, point.kind).geometry(point.w, point.l).ispec if point.ic
                else point.current for point in probes]
    text, names = probe_deck(library, probes, currents)
    folder = Path(folder)
    run_ngspice(folder, text, ["probe.txt"])
    found = read_scalars(folder / "probe.txt", [_printed(name) for name in names])
    rows = []
    for index, (point, current) in enumerate(zip(probes, currents)):
        gate, source, drain, drained, gm, gmbs, gds = (found[_printed(name)] for name in names[7 * index:7 * index + 7])
        drained = abs(drained)
        if not (drained > 0 and gm > 0 and gds > 0):
            raise ModelError(f"probe {point.label}: id {drained} A, gm {gm}, gds {gds}")
        if point.vds is not None and abs(abs(drain - source) - point.vds) > PROBE_VDS_ERROR:
            raise ModelError(f"probe {point.label}: the gate loop left |Vds| at {abs(drain - source):.4f} V")
        geometry = getattr(model, point.kind).geometry(point.w, point.l)
        kit = {"vgs": abs(gate - source), "vds": abs(drain - source), "gm_id": gm / drained,
               "gms_gm": (gm + gmbs + gds) / gm, "va": drained / gds}
        predicted = {"vgs": geometry.vgs(current, vsb=point.vsb), "vds": kit["vds"],
                     "gm_id": geometry.gm_id(current), "gms_gm": geometry.gms_gm(current),
                     "va": geometry.va(current, vds=kit["vds"])}
        rows.append({"probe": point, "current": current, "ic": geometry.ic(current), "kit": kit,
                     "model": predicted})
    return rows


# COMMAND
CHECK_BANDS = ((0.01, 0.1), (0.1, 1.0), (1.0, 10.0))


def band_rows(rows, band):
    """Check rows whose nominal IC lies in the band, the upper end included only for the last."""
    low, high = band
    last = band == CHECK_BANDS[-1]
    return [row for row in rows if low <= row[4] < high or (last and row[4] == high)]


def _format_table(models, probed=()):
    lines = ["corner kind w/l vt0_V n n_body ispec_sq_nA va_weak_V va_strong_V kf_0.1 af_0.1 kf_10 af_10"]
    for model in models:
        for kind in DEVICES:
            for geometry in getattr(model, kind).geometries:
                points = {point[0]: point for point in geometry.flicker_points}
                (_, kf_weak, af_weak), (_, kf_strong, af_strong) = points[WEAK_IC], points[STRONG_IC]
                lines.append(
                    f"{model.name} {kind} {geometry.w:g}/{geometry.l:g} {geometry.vt0:.4f} {geometry.n:.4f} "
                    f"{geometry.n_body:.4f} {geometry.ispec_square * 1e9:.2f} "
                    f"{geometry.va_weak:.2f} {geometry.va_strong:.2f} {kf_weak:.3e} {af_weak:.3f} "
                    f"{kf_strong:.3e} {af_strong:.3f}")
    lines.append("corner kind w/l quantity " + " ".join(f"IC{ic:g}" for ic in TABLE_IC))
    for model in models:
        for kind in DEVICES:
            for geometry in getattr(model, kind).geometries:
                label = f"{model.name} {kind} {geometry.w:g}/{geometry.l:g}"
                lines.append(f"{label} gm_id " + " ".join(f"{point[1]:.2f}" for point in geometry.table))
                lines.append(f"{label} slope " + " ".join(
                    f"{geometry.slope(point[0] * geometry.ispec):.3f}" for point in geometry.table))
                lines.append(f"{label} gms_gm " + " ".join(f"{point[2]:.3f}" for point in geometry.table))
                lines.append(f"{label} white " + " ".join(f"{point[1]:.2f}" for point in geometry.white_points))
                lines.append(f"{label} cgg_fF_um2 " + " ".join(
                    f"{sum(point[1:]) * 1e15:.2f}" for point in geometry.capacitance_table))
    grid = sorted({point[:2] for model in models[:1] for point in model.nfet.geometries[0].va_table})
    lines.append("corner kind w/l va_V " + " ".join(f"IC{ic:g}@{vds:g}V" for ic, vds in grid))
    for model in models:
        for kind in DEVICES:
            for geometry in getattr(model, kind).geometries:
                values = {point[:2]: point[2] for point in geometry.va_table}
                lines.append(f"{model.name} {kind} {geometry.w:g}/{geometry.l:g} "
                             + " ".join(f"{values[key]:.2f}" for key in grid))
    lines.append("corner kind w/l pairs sigma_dvgs_mV avt_mVum sigma_dbeta_pct abeta_pctum")
    for model in models:
        for kind in DEVICES:
            for entry in getattr(model, kind).mismatch:
                lines.append(f"{model.name} {kind} {entry['w']:g}/{entry['l']:g} {entry['pairs']} "
                             f"{entry['sigma_dvgs'] * 1e3:.3f} {entry['avt'] * 1e3:.3f} "
                             f"{entry['sigma_dbeta'] * 100:.4f} {entry['abeta'] * 100:.4f}")
    lines.append("corner kind bias IC_band worst_vgs_mV at worst_gm_id_pct at "
                 "ekv_worst_vgs_mV at ekv_worst_gm_id_pct at")
    for model in models:
        rows = check_errors(model)
        for kind in DEVICES:
            for bias in ("diode", "saturated"):
                for band in CHECK_BANDS:
                    chosen = band_rows([row for row in rows if row[0] == kind and row[3] == bias], band)
                    cells = []
                    for column, scale in ((5, 1e3), (6, 100), (7, 1e3), (8, 100)):
                        row = worst(chosen, column)
                        cells.append(f"{row[column] * scale:+.1f} {row[1]:g}/{row[2]:g}@IC{row[4]:g}")
                    lines.append(f"{model.name} {kind} {bias} {band[0]:g}-{band[1]:g} " + " ".join(cells))
    if probed:
        lines.append("corner probe IC |Vds|_V vgs_model vgs_kit gm_id_model gm_id_kit gms_gm_model "
                     "gms_gm_kit va_model va_kit")
        for name, rows in probed:
            for row in rows:
                model, kit = row["model"], row["kit"]
                lines.append(f"{name} {row['probe'].label} {row['ic']:.4f} {kit['vds']:.3f} "
                             f"{model['vgs']:.4f} {kit['vgs']:.4f} {model['gm_id']:.2f} {kit['gm_id']:.2f} "
                             f"{model['gms_gm']:.3f} {kit['gms_gm']:.3f} {model['va']:.2f} {kit['va']:.2f}")
    lines.append("corner channel w/l R_at_1.8V_Ohm gate_lowest_V R_lowest_Ohm noise_over_4kT/R cgd_fF")
    for model in models:
        for channel in model.nfet.channels:
            lines.append(f"{model.name} nfet {channel.w:g}/{channel.l:g} {channel.resistance(VDD):.1f} "
                         f"{channel.gates[0]:g} {channel.resistances[0]:.3g} {channel.thermal:.3f} "
                         f"{channel.cgd * 1e15:.2f}")
    lines.append("corner seconds")
    lines += [f"{model.name} {model.seconds:.1f}" for model in models]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tairo.sizing.kit_model")
    parser.add_argument("corners", nargs="*", help="corners of signoff/column.limits.toml, all by default")
    parser.add_argument("--runs", default="build/kit_model", help="one run folder per corner under this")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once per corner, 1 or 2")
    parser.add_argument("--probe", action="append", default=[], metavar="KIND:W/L:CURRENT[:VDS[:VSB]]",
                        help="a device of the kit to set against the model, CURRENT in A or as 0.65ic, "
                             "VDS in V or diode; repeatable")
    args = parser.parse_args(argv)
    try:
        probes = [parse_probe(text) for text in args.probe]
        names = args.corners or list(corner_table.corners())
        models = [extract(name, Path(args.runs) / name, jobs=args.jobs) for name in names]
        probed = [(model.name, probe(model.name, Path(args.runs) / model.name / "probe", probes, model))
                  for model in models] if probes else []
    except (ModelError, corner_table.CornerError) as error:
        print(f"kit_model: {error}", file=sys.stderr)
        return 1
    print(_format_table(models, probed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
