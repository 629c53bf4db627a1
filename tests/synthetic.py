import math
from dataclasses import dataclass, field

BOLTZMANN_OVER_CHARGE = 8.617333262e-5


@dataclass
class Geometry:
    w: float
    l: float
    vt0: float
    n: float
    n_body: float
    ispec: float
    va_weak: float
    va_strong: float
    kelvin: float = 300.15
    kind: str = "nfet"

    # Gate capacitances per um^2 in saturation, and the share a sink stack keeps
    cgs: float = 2.0e-15
    cgd: float = 0.1e-15
    cgb: float = 0.5e-15
    stack: float = 1.0

    def ic(self, current, m=1):
        return current / (m * self.ispec)

    def gm_id(self, current, m=1, vsb=0.0):
        root = math.sqrt(self.ic(current, m))
        return -math.expm1(-root) / (root * self.n * BOLTZMANN_OVER_CHARGE * self.kelvin)

    def gms_gm(self, current, m=1, vsb=0.0):
        return self.n_body

    def slope(self, current, m=1, vsb=0.0):
        return self.n

    def capacitances(self, current, m=1):
        return self.cgs, self.cgd, self.cgb

    def stack_share(self, current, fingers, m=1):
        return self.stack

    def vgs(self, current, vsb=0.0, m=1):
        root = math.sqrt(self.ic(current, m))
        return (self.vt0 + (self.n_body - 1) * vsb
                + 2 * self.n * BOLTZMANN_OVER_CHARGE * self.kelvin * math.log(math.expm1(root)))

    def va(self, current, m=1, vds=0.6):
        share = min(max((math.log10(self.ic(current, m)) + 1) / 2, 0.0), 1.0)
        return self.va_weak + share * (self.va_strong - self.va_weak)


@dataclass
class Channel:
    """A finger in deep triode at vant, its conductance exponential in the gate below vt and
    linear above it."""
    w: float
    l: float
    kelvin: float = 300.15
    vt: float = 1.45
    kp: float = 120e-6
    n: float = 1.3
    source: float = 0.8
    thermal: float = 1.0
    cgd_per_um2: float = 4e-15

    @property
    def cgd(self):
        return self.cgd_per_um2 * self.w * self.l

    @property
    def slope(self):
        return self.n * BOLTZMANN_OVER_CHARGE * self.kelvin

    def resistance(self, gate):
        return 1 / (self.kp * self.w / self.l * self.slope * math.log1p(math.exp((gate - self.vt) / self.slope)))

    def gate_at(self, resistance):
        share = 1 / (resistance * self.kp * self.w / self.l * self.slope)
        return self.vt + self.slope * math.log(math.expm1(share))


@dataclass
class Polarity:
    kind: str
    vt0: float
    ispec_square: float
    va_per_um: float
    avt: float = 4.8e-3
    abeta: float = 0.01
    kf: float = 3e-10
    af: float = 1.0
    kelvin: float = 300.15
    extracted: dict = field(default_factory=dict)

    def geometry(self, w, l):
        key = (w, l)
        if key not in self.extracted:
            self.extracted[key] = Geometry(w, l, self.vt0, 1.3, 1.25, self.ispec_square * w / l,
                                           self.va_per_um * l, 2 * self.va_per_um * l, self.kelvin,
                                           self.kind)
        return self.extracted[key]

    def flicker(self, l, ic):
        return self.kf, self.af

    def channel(self, w, l):
        return Channel(w, l, self.kelvin)

    def white(self, l, ic):
        return 1.0

    def cgg(self, l, vgs, state):
        return 2.0e-15 if state == "saturated" else 3.0e-15

    def cap(self, v):
        return 8.0e-15


@dataclass
class CornerModel:
    name: str
    temp_c: float
    nfet: Polarity
    pfet: Polarity
    process: str = "tt"

    @property
    def ut(self):
        return BOLTZMANN_OVER_CHARGE * (self.temp_c + 273.15)


def corner(name="tt_27", temp_c=27.0, shift=0.0):
    """A plain EKV model with round numbers near the kit's, for tests that need
    no ngspice."""
    kelvin = temp_c + 273.15
    return CornerModel(name, temp_c,
                       Polarity("nfet", 0.55 + shift, 0.45e-6, 8.0, kelvin=kelvin),
                       Polarity("pfet", 0.80 + shift, 0.10e-6, 3.0, avt=8.5e-3, kelvin=kelvin))
