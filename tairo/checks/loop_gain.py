import math
from dataclasses import dataclass

import numpy as np

from ..flow import wrdata

# Vectors of a probe file. A deck with Tian's probe writes, after two AC runs,
#   driver         v at the side of the break that drives the loop (run 1, probe voltage ac 1)
#   load           v at the side of the break that the loop returns to (run 1)
#   probe_current  i(probe voltage source) with the current source at ac 1 (run 2)
# A deck with a broken loop writes loop_gain itself.
TIAN_VECTORS = ("driver", "load", "probe_current")
BROKEN_VECTORS = ("loop_gain",)


class LoopGainError(ValueError):
    pass


@dataclass(frozen=True)
class Margin:
    dc_gain_db: float
    unity_gain_hz: float
    phase_margin_deg: float


# READING
def read(path):
    """Frequency and complex vectors of an ngspice wrdata file written with
    wr_singlescale and wr_vecnames set."""
    names, data = wrdata.read(path, LoopGainError)
    if names[0] != "frequency":
        raise LoopGainError(f"{path}: header does not start with frequency (wr_vecnames unset?)")
    columns = names[1:]
    if not columns or len(columns) % 2:
        raise LoopGainError(f"{path}: header does not name complex vectors in pairs")
    vectors = columns[::2]
    if vectors != columns[1::2]:
        raise LoopGainError(f"{path}: header does not name complex vectors in pairs")
    if len(set(vectors)) != len(vectors):
        raise LoopGainError(f"{path}: a vector is named twice")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopGainError(f"{path}: frequencies are not positive and rising")
    found = {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
             for index, name in enumerate(vectors)}
    return frequency, found


def tian(driver, load, probe_current):
    """Loop gain from Tian's probe, a 0 V source from the driver side to the load
    side of the break and a current source into the driver side. The result
    carries the loading of both sides, which a break with a large inductor does
    not."""
    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_ratio = -driver / load
        # The injected 1 A splits into the driver side and, through the probe,
        # into the load side, which takes -i(probe)
        current_ratio = (1 + probe_current) / -probe_current
        gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    return gain


def loop_gain(path):
    """Frequency and complex loop gain from a probe file of either kind."""
    frequency, vectors = read(path)
    if set(vectors) == set(TIAN_VECTORS):
        gain = tian(*(vectors[name] for name in TIAN_VECTORS))
    elif set(vectors) == set(BROKEN_VECTORS):
        gain = vectors["loop_gain"]
    else:
        raise LoopGainError(f"{path}: vectors {sorted(vectors)} are neither "
                            f"{list(TIAN_VECTORS)} nor {list(BROKEN_VECTORS)}")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise LoopGainError(f"{path}: the loop gain is zero or not finite at some frequency")
    return frequency, gain


# MARGIN
def margin(frequency, gain):
    """DC gain, unity-gain frequency and phase margin of a loop gain that is
    positive at the lowest frequency and crosses unity once, downwards."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(gain):
        raise LoopGainError("need two or more frequencies, one gain each")
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase_deg[0]) >= 90:
        raise LoopGainError(f"loop gain at {frequency[0]:g} Hz has phase {phase_deg[0]:.1f} deg, "
                            "so the loop is not negative feedback there")
    if magnitude_db[0] <= 0:
        raise LoopGainError(f"loop gain is {magnitude_db[0]:.2f} dB at the lowest frequency, "
                            "below unity")
    above = magnitude_db > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) == 0:
        raise LoopGainError(f"loop gain never falls to unity up to {frequency[-1]:g} Hz")
    if len(crossings) > 1:
        raise LoopGainError(f"loop gain crosses unity {len(crossings)} times")
    index = crossings[0]
    # Straight lines in dB and degrees against log frequency between the two points
    low, high = math.log10(frequency[index]), math.log10(frequency[index + 1])
    share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
    unity = 10 ** (low + share * (high - low))
    phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    return Margin(float(magnitude_db[0]), float(unity), float(180 + phase))


def measure(path):
    return margin(*loop_gain(path))


# CORNERS
def worst(margins):
    """The corner of least phase margin, from a mapping of corner to Margin."""
    if not margins:
        raise LoopGainError("no corners to compare")
    name = min(margins, key=lambda corner: margins[corner].phase_margin_deg)
    return name, margins[name]


def failures(margins, least_margin_deg):
    """Corners whose phase margin is below the limit, with a line each."""
    if not margins:
        raise LoopGainError("no corners to check")
    return [f"{corner}: phase margin {found.phase_margin_deg:.2f} deg below {least_margin_deg:g} deg"
            for corner, found in margins.items() if found.phase_margin_deg < least_margin_deg]
