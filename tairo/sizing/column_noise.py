import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
BAND_HZ = (1.0, 1e5)
# As the cross-check's .noise steps, so that both integrate the same points
POINTS_PER_DECADE = 20
OUTPUT = "col_out"
INTEGRATION_CAPACITANCE = 8e-12


class NoiseError(ValueError):
    pass


# CIRCUIT
# Drain, gate and physical source of each device on the AC nodes of the core. None is AC
# ground (a rail, a bias or the row line), and every bulk is AC ground.
TERMINALS = {
    "M3": ("d3", "pix", "cs"),
    "M4": ("d4", "ref", "cs"),
    "M3c": ("col_out", None, "d3"),
    "M4c": ("col_n", None, "d4"),
    "M5": ("cs", None, "tail"),
    "Mt": ("tail", "tail_gate", None),
    "M8": (None, "col_n", "tail_gate"),
    "M6": ("col_n", "load_gate", None),
    "M7": ("col_out", "load_gate", None),
    "Mp": ("load_gate", "load_gate", None),
    "Mb": ("ibias_col", "ibias_col", None),
    "Mq": ("load_gate", "ibias_col", None),
    "Ms": ("tail_gate", "ibias_col", None),
    "Ma": ("gs", "gs", "col_out"),
    "Mn": ("gs", "gs", "col_n"),
    "Mg": ("gs", "ibias_col", None),
}
# M1 and M1r in the dump state, each a channel from pix (ref) to vant with rst at vdd, and
# Cint (Cint_r) from the same node to vss
DETECTORS = {"M1": "pix", "M1r": "ref"}

# Device groups, as the cross-check compares them
GROUPS = {
    "pair": ("M3", "M4"),
    "load": ("M6", "M7", "Mp"),
    "cascodes": ("M3c", "M4c"),
    "mirror": ("Mb", "Mq", "Ms", "Mg"),
    "diodes": ("Ma", "Mn"),
    "tail": ("Mt", "M8", "M5"),
    "detector": ("M1", "M1r"),
}


@dataclass
class SmallSignal:
    """A device at its operating point. Conductances in S, capacitances in F, the channel
    noise in A^2/Hz and the flicker in A^2/Hz at 1 Hz, falling as f^-af."""
    gm: float
    gmb: float
    gds: float
    cgs: float = 0.0
    cgd: float = 0.0
    cgb: float = 0.0
    channel: float = 0.0
    flicker: float = 0.0
    af: float = 1.0


@dataclass
class Network:
    nodes: tuple
    conductance: np.ndarray = None
    capacitance: np.ndarray = None
    # name -> (node the noise current leaves, node it enters, channel, flicker, af)
    sources: dict = field(default_factory=dict)

    def __post_init__(self):
        size = len(self.nodes)
        self.index = {name: position for position, name in enumerate(self.nodes)}
        self.conductance = np.zeros((size, size))
        self.capacitance = np.zeros((size, size))

    def _position(self, node):
        if node is None:
            return None
        if node not in self.index:
            raise NoiseError(f"node {node} is not in the network")
        return self.index[node]

    def branch(self, matrix, a, b, value):
        """A two-terminal admittance between a and b."""
        self.current(matrix, a, b, a, b, value)

    def current(self, matrix, a, b, plus, minus, value):
        """A current value * (v(plus) - v(minus)) from a to b through the element."""
        for node, sign in ((a, 1.0), (b, -1.0)):
            row = self._position(node)
            if row is None:
                continue
            for control, control_sign in ((plus, 1.0), (minus, -1.0)):
                column = self._position(control)
                if column is not None:
                    matrix[row, column] += sign * control_sign * value

    def transistor(self, name, drain, gate, source, values):
        g, c = self.conductance, self.capacitance
        # Drain-to-source current gm vgs + gmb vbs + gds vds, the bulk at AC ground
        self.current(g, drain, source, gate, source, values.gm)
        self.current(g, drain, source, None, source, values.gmb)
        self.current(g, drain, source, drain, source, values.gds)
        self.branch(c, gate, source, values.cgs)
        self.branch(c, gate, drain, values.cgd)
        self.branch(c, gate, None, values.cgb)
        self.sources[name] = (drain, source, values.channel, values.flicker, values.af)

    def resistor(self, name, a, b, resistance, kelvin):
        self.branch(self.conductance, a, b, 1 / resistance)
        self.sources[name] = (a, b, 4 * BOLTZMANN * kelvin / resistance, 0.0, 1.0)


def frequencies(band=BAND_HZ, per_decade=POINTS_PER_DECADE):
    decades = math.log10(band[1] / band[0])
    count = int(round(decades * per_decade)) + 1
    return np.logspace(math.log10(band[0]), math.log10(band[1]), count)


def core_network(devices, ccol, compensation, integration=INTEGRATION_CAPACITANCE):
    """The readout core's AC network. devices maps each device of TERMINALS and DETECTORS to
    its SmallSignal."""
    missing = [name for name in [*TERMINALS, *DETECTORS] if name not in devices]
    if missing:
        raise NoiseError(f"no small-signal values for {', '.join(missing)}")
    nodes = sorted({node for terminals in TERMINALS.values() for node in terminals if node})
    network = Network(tuple(nodes))
    for name, (drain, gate, source) in TERMINALS.items():
        network.transistor(name, drain, gate, source, devices[name])
    network.branch(network.capacitance, "col_out", None, ccol)
    network.branch(network.capacitance, "col_n", None, compensation)
    for name, node in DETECTORS.items():
        network.transistor(name, node, None, None, devices[name])
        network.branch(network.capacitance, node, None, integration)
    return network


# SOLUTION
def transfers(network, frequency, output=OUTPUT):
    """The transimpedance from a current injected at each node to the output, one row a
    frequency, from one adjoint solve."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    admittance = network.conductance[None] + 1j * omega[:, None, None] * network.capacitance[None]
    unit = np.zeros(len(network.nodes))
    unit[network._position(output)] = 1.0
    right = np.broadcast_to(unit, (len(omega), len(unit)))[..., None]
    try:
        found = np.linalg.solve(np.transpose(admittance, (0, 2, 1)), right)[..., 0]
    except np.linalg.LinAlgError:
        raise NoiseError("the network is singular; a node has no path to AC ground") from None
    return found


def spectra(network, frequency, output=OUTPUT):
    """Each source's channel and flicker densities at the output in V^2/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    z = transfers(network, frequency, output)
    zero = np.zeros(len(frequency))
    found = {}
    for name, (leaves, enters, channel, flicker, af) in network.sources.items():
        # The noise current leaves one node and enters the other
        into = z[:, network._position(enters)] if enters else zero
        out_of = z[:, network._position(leaves)] if leaves else zero
        gain = np.abs(into - out_of) ** 2
        found[name] = (gain * channel, gain * flicker / frequency ** af)
    return found


def band_power(frequency, density):
    """The integral of a density over the frequencies, a power law between points as
    ngspice integrates its .noise."""
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float)
    if len(f) < 2 or len(f) != len(s):
        raise NoiseError("a spectrum needs two points or more and a density at each")
    if np.any(s < 0) or not np.all(np.isfinite(s)):
        raise NoiseError("a noise density is negative or not finite")
    low, high, first, second = f[:-1], f[1:], s[:-1], s[1:]
    # A density that reaches zero at one end is taken as a straight line
    power = 0.5 * (first + second) * (high - low)
    positive = (first > 0) & (second > 0)
    start, ratio, level = low[positive], high[positive] / low[positive], first[positive]
    exponent = np.log(second[positive] / level) / np.log(ratio)
    reciprocal = np.abs(exponent + 1) < 1e-9
    rise = np.where(reciprocal, 1.0, exponent + 1)
    power[positive] = np.where(reciprocal, level * start * np.log(ratio),
                               level * start * (ratio ** rise - 1) / rise)
    return float(power.sum())


def parts(network, frequency=None, output=OUTPUT):
    """uVrms at the output over the band: each source's channel, flicker and total, each
    group's total and the whole, with the densities at 1 Hz, 100 Hz and 10 kHz."""
    frequency = frequencies() if frequency is None else np.asarray(frequency, dtype=float)
    found = spectra(network, frequency, output)
    devices = {}
    everything = np.zeros(len(frequency))
    for name, (channel, flicker) in found.items():
        channel_power, flicker_power = band_power(frequency, channel), band_power(frequency, flicker)
        devices[name] = {"channel": math.sqrt(channel_power) * 1e6, "flicker": math.sqrt(flicker_power) * 1e6,
                         "total": math.sqrt(channel_power + flicker_power) * 1e6}
        everything = everything + channel + flicker
    groups = {}
    for group, members in GROUPS.items():
        groups[group] = math.sqrt(sum(devices[name]["total"] ** 2 for name in members if name in devices))
    densities = {f"density_{at:g}hz": math.sqrt(float(np.exp(np.interp(math.log(at), np.log(frequency),
                                                                         np.log(everything)))))
                 for at in (1.0, 100.0, 1e4)}
    return {"devices": devices, "groups": groups,
            "total": math.sqrt(band_power(frequency, everything)) * 1e6, **densities}
