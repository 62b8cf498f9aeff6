# Top cells of the amplifier

from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIGNAL_PORTS = ("rfin", "rfout", "iref", "en", "code0", "code1", "code2", "code3", "code4")


class TopError(Exception):
    pass


def source_name(node):
    """The name of a voltage source on a node, as the benches write it (Vdd on vdd, Vx1 on x1)."""
    return f"V{node.removeprefix('v')}"


# A supply port and the corner key that sets its voltage
@dataclass(frozen=True)
class Supply:
    port: str
    key: str

    @property
    def variable(self):
        return f"SIGNOFF_{self.key.upper()}"

    @property
    def parameter(self):
        return f"{{{self.key}}}"

    @property
    def source(self):
        return source_name(self.port)


# An RF device by its nets, and the finger of its sense copy
@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    finger: str


# A PMOS mirror leg on the gate line, by the node that it feeds, and the finger of its sense copy
@dataclass(frozen=True)
class Leg:
    name: str
    drain: str
    finger: tuple


# The trim's core alone: the ports held at the operating point and the one read
@dataclass(frozen=True)
class Core:
    cell: str
    ports: tuple
    held: tuple
    read: str


@dataclass(frozen=True)
class Top:
    name: str
    ports: tuple
    supplies: tuple
    pin_supply: str
    mirror_supply: str
    devices: tuple
    pbias: str
    legs: tuple
    source_coil: str
    vaux: str
    vtop: str
    tap_top: str
    core: Core
    model: bool

    @property
    def schematic(self):
        return ROOT / "circuit" / f"{self.name}.sp"

    def supply(self, port):
        for supply in self.supplies:
            if supply.port == port:
                return supply
        raise TopError(f"{self.name} has no supply port {port}")


# One finger of each RF device and of each mirror leg watched for saturation
# Each must follow the schematic's finger, which tests/test_tops.py checks.
M1_FINGER = "1.2u"
M2_FINGER = "10u"
LEG_FINGER = ("48u", "1u")

TOPS = {
    "suil_lna": Top(
        name="suil_lna",
        ports=SIGNAL_PORTS + ("vdd", "vss"),
        supplies=(Supply("vdd", "vdd"),),
        pin_supply="vdd",
        mirror_supply="vdd",
        devices=(Device("m1", "xlna.x", "xlna.gm", "xlna.s", M1_FINGER),
                 Device("m2", "xlna.d", "xlna.vbc", "xlna.x", M2_FINGER)),
        pbias="xlna.xmirror.pbias",
        legs=(Leg("feed", "xlna.vbm", LEG_FINGER), Leg("top", "xlna.vtop", LEG_FINGER)),
        source_coil="@l.xlna.xls.l1[i]",
        vaux="xlna.vaux",
        vtop="xlna.vtop",
        tap_top="xlna.xdac.tap30",
        core=Core("suil_rf", ("d", "gm", "ga", "vbc", "s", "x", "vss"),
                  (("d", "xlna.d"), ("gm", "xlna.vbm"), ("vbc", "xlna.vbc")), read="d"),
        model=True),
    "suil_lna_lv": Top(
        name="suil_lna_lv",
        ports=SIGNAL_PORTS + ("vdd", "vdd_d", "vss"),
        supplies=(Supply("vdd", "vdd"), Supply("vdd_d", "vdd_d")),
        pin_supply="vdd_d",
        mirror_supply="vdd_d",
        devices=(Device("m1", "xlna.x1", "xlna.gm", "xlna.s", M1_FINGER),
                 Device("m2", "xlna.d", "xlna.vbc2", "xlna.x2", M2_FINGER)),
        pbias="xlna.xmirror.pbias",
        legs=(Leg("feed", "xlna.vbm", LEG_FINGER), Leg("feed2", "xlna.vbc2", LEG_FINGER),
              Leg("top", "xlna.vtop", LEG_FINGER)),
        source_coil="@l.xlna.xls.l1[i]",
        vaux="xlna.vaux",
        vtop="xlna.vtop",
        tap_top="xlna.xdac.tap30",
        core=Core("suil_rf_lv", ("x1", "d", "gm", "ga", "vbc2", "s", "x2", "vss"),
                  (("x1", "xlna.x1"), ("d", "xlna.d"), ("gm", "xlna.vbm"),
                   ("vbc2", "xlna.vbc2"), ("x2", "xlna.x2")), read="x1"),
        model=False),
}


def top(name):
    if name not in TOPS:
        raise TopError(f"unknown top cell {name!r}; the top cells are {', '.join(TOPS)}")
    return TOPS[name]


def modelled():
    return next(top for top in TOPS.values() if top.model)
