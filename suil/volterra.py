# Third-order nonlinear currents

import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0

# Mixes are (m, n) for m f1 + n f2
TONES = ((1, 0), (0, 1))
SECOND = ((2, 0), (1, 1), (0, 2), (1, -1), (-1, 1))
IM3 = ((2, -1), (-1, 2))


class VolterraError(Exception):
    pass


def conjugate_mix(mix):
    return (-mix[0], -mix[1])


class Wave:
    """A weakly nonlinear signal as e^(j w t) components, each tagged with its order."""

    def __init__(self, parts=None):
        self.parts = dict(parts or {})

    def __add__(self, other):
        parts = dict(self.parts)
        for key, value in other.parts.items():
            parts[key] = parts.get(key, 0) + value
        return Wave(parts)

    def __mul__(self, other):
        if not isinstance(other, Wave):
            return Wave({key: value * other for key, value in self.parts.items()})
        parts = {}
        for (order_a, m_a, n_a), a in self.parts.items():
            for (order_b, m_b, n_b), b in other.parts.items():
                if order_a + order_b > 3:
                    continue
                key = (order_a + order_b, m_a + m_b, n_a + n_b)
                parts[key] = parts.get(key, 0) + a * b
        return Wave(parts)

    __rmul__ = __mul__

    def order(self, order):
        return {(m, n): value for (rank, m, n), value in self.parts.items() if rank == order}


def power(wave, exponent):
    result = Wave({(0, 0, 0): 1.0})
    for _ in range(exponent):
        result = result * wave
    return result


@dataclass
class Nonlinearity:
    """Current from node a to node b: sum of K u0^p0 u1^p1 ... over the degree 2 and 3 terms.

    controls lists (plus, minus) node pairs; terms maps exponent tuples to K. With charge set,
    the polynomial is a charge and its current is its time derivative.
    """
    name: str
    a: str
    b: str
    controls: list
    terms: dict
    charge: bool = False

    def current(self, voltages, order, frequency):
        waves = [voltages(plus) + voltages(minus) * -1 for plus, minus in self.controls]
        total = Wave()
        for exponents, coefficient in self.terms.items():
            if len(exponents) != len(self.controls):
                raise VolterraError(f"{self.name}: term {exponents} does not match "
                                    f"{len(self.controls)} controls")
            if sum(exponents) not in (2, 3):
                raise VolterraError(f"{self.name}: term {exponents} is not of degree 2 or 3")
            product = Wave({(0, 0, 0): coefficient})
            for wave, exponent in zip(waves, exponents):
                product = product * power(wave, exponent)
            total = total + product
        parts = total.order(order)
        if self.charge:
            parts = {mix: value * 2j * math.pi * frequency(mix) for mix, value in parts.items()}
        return parts


@dataclass
class Network:
    """Linear network by node admittance; admittance(f) returns the matrix at f >= 0."""
    nodes: list
    admittance: object
    f1: float
    f2: float
    cache: dict = field(default_factory=dict)

    def index(self, node):
        if node in ("0", "gnd", None):
            return None
        try:
            return self.nodes.index(node)
        except ValueError:
            raise VolterraError(f"node {node!r} is not in the network") from None

    def frequency(self, mix):
        return mix[0] * self.f1 + mix[1] * self.f2

    def matrix(self, mix):
        return self.matrix_at(self.frequency(mix))

    def matrix_at(self, frequency):
        key = round(abs(frequency))
        if key not in self.cache:
            matrix = np.asarray(self.admittance(abs(frequency)), dtype=complex)
            if matrix.shape != (len(self.nodes),) * 2:
                raise VolterraError(f"admittance at {abs(frequency):g} Hz has shape "
                                    f"{matrix.shape}, not {(len(self.nodes),) * 2}")
            self.cache[key] = matrix
        matrix = self.cache[key]
        return matrix if frequency >= 0 else matrix.conj()

    def solve(self, mix, injected):
        currents = np.zeros(len(self.nodes), dtype=complex)
        for node, value in injected.items():
            position = self.index(node)
            if position is not None:
                currents[position] += value
        try:
            solution = np.linalg.solve(self.matrix(mix), currents)
        except np.linalg.LinAlgError as error:
            raise VolterraError(f"network is singular at mix {mix} ({error})") from None
        if not np.all(np.isfinite(solution)):
            raise VolterraError(f"network is singular at mix {mix}")
        return solution


def solve_third_order(network, drive, nonlinearities):
    """Node voltages to third order for two tones.

    drive maps a tone's mix to the currents injected at each node for that tone.
    Returns the parts by order: {1: {mix: voltages}, 2: ..., 3: ...}, negative mixes
    included as conjugates.
    """
    orders = {1: {}, 2: {}, 3: {}}
    for mix in TONES:
        if mix not in drive:
            raise VolterraError(f"no drive at tone {mix}")
        orders[1][mix] = network.solve(mix, drive[mix])
        orders[1][conjugate_mix(mix)] = orders[1][mix].conj()

    def wave_of(node, highest):
        position = network.index(node)
        parts = {}
        if position is None:
            return Wave()
        for order in range(1, highest + 1):
            for mix, voltages in orders[order].items():
                parts[(order, *mix)] = voltages[position]
        return Wave(parts)

    # Second-order currents, then third-order currents from first and second order
    for order, mixes in ((2, SECOND), (3, IM3)):
        injected = {mix: {} for mix in mixes}
        for element in nonlinearities:
            parts = element.current(lambda node: wave_of(node, order - 1), order,
                                    network.frequency)
            for mix in mixes:
                value = parts.get(mix, 0)
                injected[mix][element.a] = injected[mix].get(element.a, 0) - value
                injected[mix][element.b] = injected[mix].get(element.b, 0) + value
        for mix in mixes:
            orders[order][mix] = network.solve(mix, injected[mix])
            orders[order][conjugate_mix(mix)] = orders[order][mix].conj()
    return orders


def output_noise(network, frequency, output, sources):
    """Noise power density at output from uncorrelated groups of correlated currents.

    sources lists (nodes, matrix): the matrix is the cross spectral density of the currents
    injected at those nodes, in A^2/Hz.
    """
    transfer = np.linalg.solve(network.matrix_at(frequency).T, unit(network, output))
    total = 0.0
    for nodes, density in sources:
        picks = [network.index(node) for node in nodes]
        z = np.array([transfer[pick] if pick is not None else 0 for pick in picks])
        total += float(np.real(z.conj() @ np.asarray(density) @ z))
    return total


def unit(network, node):
    vector = np.zeros(len(network.nodes), dtype=complex)
    vector[network.index(node)] = 1
    return vector


def thermal(admittance, temp_k):
    """Cross spectral density of a passive element's terminal currents (Bosma)."""
    admittance = np.asarray(admittance, dtype=complex)
    return 2 * BOLTZMANN * temp_k * (admittance + admittance.conj().T)


def iip3_dbm(emf_peak, r_source, fundamental, im3):
    """IIP3 per tone as available power, from the smaller tone and the larger product."""
    fundamental = min(abs(value) for value in fundamental)
    im3 = max(abs(value) for value in im3)
    if not (fundamental > 0 and im3 > 0):
        raise VolterraError(f"tone {fundamental} and IM3 {im3} must both be above zero")
    p_in = 10 * math.log10(emf_peak ** 2 / (8 * r_source) / 1e-3)
    return p_in + 10 * math.log10(fundamental / im3)
