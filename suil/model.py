# Amplifier model by nonlinear currents

import math
from dataclasses import dataclass

import numpy as np

from suil.characterise import device_terminals
from suil.fit import charge_terms, taylor_curve, taylor_fit
from suil.twotone import F1, F2
from suil.volterra import (BOLTZMANN, IM3, T_REFERENCE, Network, Nonlinearity, iip3_dbm,
                           output_noise, solve_third_order, thermal)

R_SOURCE = 50.0
F_CENTRE = 2.44e9
EMF_PEAK = 1e-3
INPUT, OUTPUT = "rfin", "rfout"
AUX_CODES = range(1, 32)
AUX_OFF = 0
NODES = ("rfin", "lgin", "gm", "s", "vbm", "ga", "vaux", "vbc", "d", "rfout", "x", "xb",
         "out_on", "out_off")

# Fit windows about each operating point, in volts, with the degrees and residual bounds
# A device's window is its own vgs, vds and source voltage. Each bound lies above the residuals
# that its fits leave at every corner with the windows doubled. The device bound also lies
# below the 8e-5 that ngspice's default reltol left in the aux device's sweep as 0.1% steps.
DEVICE_WINDOWS = {"main": (0.04, 0.04, 0.04), "aux": (0.04, 0.04, 0.04),
                  "cascode": (0.04, 0.12, 0.04)}
DEVICE_DEGREES = {"main": (5, 3, 3), "aux": (9, 3, 3), "cascode": (5, 3, 3)}
DEVICE_BOUND = 4e-5
SWITCH_WINDOW = (0.03, 0.12)
SWITCH_DEGREES = (4, 3)
SWITCH_BOUND = 1e-4
CHARGE_WINDOW = 0.04
NODE_CHARGE_WINDOW = {"x": 0.04, "d": 0.08, "vbc": 0.04, "rfout": 0.04}
CHARGE_DEGREE = 4
CHARGE_BOUND = 5e-3

# The switch's capacitances bend sharply at zero vds, where its drain and source swap, so no
# polynomial fits them closer than a few percent of their small span.
SWITCH_CHARGE_BOUND = 5e-2


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class CodeResult:
    code: int
    gain_db: float
    nf_db: float
    iip3_dbm: float
    fundamental: tuple
    im3: tuple


class Amplifier:
    """The amplifier's small-signal network at one corner, with its nonlinear sources."""

    def __init__(self, data, window_scale=1.0):
        for key in ("frequency", "points", "admittance", "dc", "charge", "noise", "temp"):
            if key not in data:
                raise ModelError(f"characterisation has no {key!r}")
        self.data = data
        self.frequency = np.asarray(data["frequency"], dtype=float)
        self.temp_k = float(data["temp"]) + 273.15
        self.window_scale = float(window_scale)
        self.fits = []

    def point(self, code):
        try:
            return self.data["points"][code]
        except KeyError:
            raise ModelError(f"no operating point at code {code}") from None

    def _grid_index(self, frequency):
        index = int(np.argmin(np.abs(self.frequency - frequency)))
        if abs(self.frequency[index] - frequency) > 1e3:
            raise ModelError(f"{frequency:g} Hz is not on the characterisation grid")
        return index

    def _stamps(self, code):
        admittance = self.data["admittance"]
        names = [name for name in admittance if not name.startswith("core")]
        core = f"core{code}"
        if core not in admittance:
            raise ModelError(f"no core admittance at code {code}")
        return [(admittance[name]["nodes"], np.asarray(admittance[name]["y"]))
                for name in names + [core]]

    def network(self, code):
        stamps = self._stamps(code)

        def admittance(frequency):
            index = self._grid_index(frequency)
            matrix = np.zeros((len(NODES), len(NODES)), dtype=complex)
            for nodes, y in stamps:
                positions = [NODES.index(node) for node in nodes]
                matrix[np.ix_(positions, positions)] += y[index]
            matrix[NODES.index(INPUT), NODES.index(INPUT)] += 1 / R_SOURCE
            return matrix

        return Network(list(NODES), admittance, F1, F2)

    def device(self, role, code):
        """Drain current of one core device about its operating point, in its own voltages."""
        drain, gate, source = device_terminals(role)
        point, sweep = self.point(code), self.data["dc"][role]
        centre = (point[gate] - point[source], point[drain] - point[source], point[source])
        windows = tuple(self.window_scale * window for window in DEVICE_WINDOWS[role])
        fit = taylor_fit(f"{role} at code {code}", (sweep["vgs"], sweep["vds"], sweep["vs"]),
                         sweep["current"], centre, windows, DEVICE_DEGREES[role], DEVICE_BOUND)
        self.fits.append(fit)

        # Control by every terminal that is not grounded: vgs, vds and the body through vs
        controls = [(gate, source), (drain, source), (source, None)]
        return Nonlinearity(role, drain, source, controls, _degree_two_three(fit.terms))

    def nonlinearities(self, code):
        point = self.point(code)
        charge = self.data["charge"]
        # Leave MA out at code 0, where its gate sits at vss and its current is leakage
        roles = ("main", "cascode") if code == AUX_OFF else ("main", "aux", "cascode")
        devices = [self.device(role, code) for role in roles]

        # On switch current out of rfout, against its drain-source and source voltages
        # Node voltages would make the small vds a difference of two large swings, which the
        # fit cannot resolve.
        sweep = self.data["dc"]["switch"]
        rfout, source = np.asarray(sweep["u"]), np.asarray(sweep["w"])
        switch = taylor_fit("switch", (rfout - source, source),
                            -np.asarray(sweep["currents"]["rfout"]), (0.0, 0.0),
                            tuple(self.window_scale * window for window in SWITCH_WINDOW),
                            SWITCH_DEGREES, SWITCH_BOUND)
        self.fits.append(switch)

        # Charges at every terminal, each against the one swept voltage, returning to ground
        charges = []
        for swept, (control, centre, window) in {
                "gm": (("gm", "s"), point["gm"] - point["s"], CHARGE_WINDOW),
                "ga": (("ga", "s"), point["ga"] - point["s"], CHARGE_WINDOW),
                "x": (("x", None), point["x"], NODE_CHARGE_WINDOW["x"]),
                "d": (("d", None), point["d"], NODE_CHARGE_WINDOW["d"]),
                "vbc": (("vbc", None), point["vbc"], NODE_CHARGE_WINDOW["vbc"]),
                "rfout": (("rfout", None), 0.0, NODE_CHARGE_WINDOW["rfout"])}.items():
            curves = charge[swept]
            offset = point["s"] if swept in ("gm", "ga") else 0.0
            bound = SWITCH_CHARGE_BOUND if swept == "rfout" else CHARGE_BOUND
            for terminal, capacitance in curves["c"].items():
                curve = taylor_curve(np.asarray(curves["v"]) - offset, capacitance, centre,
                                     self.window_scale * window, degree=CHARGE_DEGREE,
                                     bound=bound, name=f"charge at {terminal} by {swept}, code {code}")
                self.fits.append(curve)
                charges.append(Nonlinearity(f"charge at {terminal} by {swept}", terminal, None,
                                            [control], charge_terms(curve), charge=True))

        return devices + [
            Nonlinearity("switch", "rfout", "out_on", [("rfout", "out_on"), ("out_on", None)],
                         _degree_two_three(switch.terms)),
        ] + charges

    def noise_sources(self, code):
        index = self._grid_index(F_CENTRE)
        sources = []
        for nodes, y in self._stamps(code)[:-1]:
            sources.append((nodes, thermal(y[index], self.temp_k)))
        for device, role in (("xm1", "main"), ("xma", "aux"), ("xm2", "cascode")):
            drain, _, source = device_terminals(role)
            density = self.data["noise"][code][device]
            sources.append(((drain, source), density * np.array([[1, -1], [-1, 1]])))
        return sources

    def evaluate(self, code):
        network = self.network(code)

        # Gain from source EMF to rfout
        centre = np.linalg.solve(network.matrix_at(F_CENTRE),
                                 _injection(INPUT, EMF_PEAK / R_SOURCE))
        gain = abs(centre[NODES.index(OUTPUT)]) / EMF_PEAK

        # Noise figure with the source at 290 K
        source = 4 * BOLTZMANN * T_REFERENCE / R_SOURCE
        total = output_noise(network, F_CENTRE, OUTPUT,
                             [([INPUT], np.array([[source]]))] + self.noise_sources(code))
        own = output_noise(network, F_CENTRE, OUTPUT, [([INPUT], np.array([[source]]))])

        # Two tones of EMF_PEAK each; a phasor is half the tone's peak
        drive = {mix: {INPUT: EMF_PEAK / 2 / R_SOURCE} for mix in ((1, 0), (0, 1))}
        orders = solve_third_order(network, drive, self.nonlinearities(code))
        out = NODES.index(OUTPUT)
        fundamental = tuple(complex(orders[1][mix][out]) for mix in ((1, 0), (0, 1)))
        im3 = tuple(complex(orders[3][mix][out]) for mix in IM3)
        return CodeResult(code=code, gain_db=20 * math.log10(gain),
                          nf_db=10 * math.log10(total / own),
                          iip3_dbm=iip3_dbm(EMF_PEAK, R_SOURCE, fundamental, im3),
                          fundamental=fundamental, im3=im3)


def _degree_two_three(terms):
    return {key: value for key, value in terms.items() if 2 <= sum(key) <= 3}


def _injection(node, value):
    vector = np.zeros(len(NODES), dtype=complex)
    vector[NODES.index(node)] = value
    return vector


def best_code(results):
    """Code of the highest IIP3 among the aux codes; ties go to the lower code."""
    candidates = [result for result in results if result.code in AUX_CODES]
    if not candidates:
        raise ModelError("no aux code was evaluated")
    for result in candidates:
        if not math.isfinite(result.iip3_dbm):
            raise ModelError(f"code {result.code} has IIP3 {result.iip3_dbm}")
    return max(candidates, key=lambda result: (result.iip3_dbm, -result.code))
