# Model solver, fits and inputs

import json
import math

import numpy as np
import pytest

from suil.characterise import AC_GROUNDS, CharacteriseError, core_devices, grid, load, save
from suil.fit import FitError, charge_terms, taylor_curve, taylor_fit
from suil.model import Amplifier, CodeResult, ModelError, best_code
from suil.netlist import NetlistError, probed
from suil.volterra import (IM3, Network, Nonlinearity, VolterraError, iip3_dbm,
                           solve_third_order)

F1, F2 = 2.40e9, 2.48e9
R_SOURCE = 50.0


def drive_at(node, current):
    return {mix: {node: current / 2} for mix in ((1, 0), (0, 1))}


def static_network(conductance):
    return Network(["n"], lambda frequency: np.array([[conductance]]), F1, F2)


def test_cubic_behind_divider():
    # A source of 50 ohm into 200 ohm and i = g2 v^2 + g3 v^3: the inverse series is exact
    g2, g3 = 0.01, -0.05
    total = 1 / R_SOURCE + 1 / 200
    emf = 1e-3
    orders = solve_third_order(static_network(total), drive_at("n", emf / R_SOURCE),
                               [Nonlinearity("cubic", "n", None, [("n", None)],
                                             {(2,): g2, (3,): g3})])
    c1 = 1 / total
    c3 = (2 * g2 ** 2 - g3 * total) / total ** 5
    drive = emf / R_SOURCE
    exact_im3 = 0.75 * abs(c3) * drive ** 3
    for mix in IM3:
        assert 2 * abs(orders[3][mix][0]) == pytest.approx(exact_im3, rel=1e-9)
    assert 2 * abs(orders[1][(1, 0)][0]) == pytest.approx(c1 * drive, rel=1e-12)

    # IIP3 as available power: the fundamental meets IM3 where X^2 = 4 c1 / (3 c3)
    exact = 4 * abs(c1 / c3) / 3 * R_SOURCE ** 2
    exact_dbm = 10 * math.log10(exact / (8 * R_SOURCE) / 1e-3)
    found = iip3_dbm(emf, R_SOURCE, [orders[1][(1, 0)][0], orders[1][(0, 1)][0]],
                     [orders[3][mix][0] for mix in IM3])
    print(f"cubic behind a divider: IIP3 {found:.6f} dBm, exact {exact_dbm:.6f} dBm")
    assert found == pytest.approx(exact_dbm, abs=1e-9)


def test_second_order_behind_known_impedance():
    # i = g2 v^2 at a node of 50 ohm and 1 pF: each mix sees its own impedance
    g2, capacitance = 0.02, 1e-12

    def impedance(frequency):
        return 1 / (1 / R_SOURCE + 2j * math.pi * frequency * capacitance)

    network = Network(["n"], lambda f: np.array([[1 / impedance(f)]]), F1, F2)
    drive = 2e-5
    orders = solve_third_order(network, drive_at("n", drive),
                               [Nonlinearity("square", "n", None, [("n", None)], {(2,): g2})])

    def z(mix):
        frequency = mix[0] * F1 + mix[1] * F2
        value = impedance(abs(frequency))
        return value if frequency >= 0 else value.conjugate()

    v1 = {mix: z(mix) * drive / 2 for mix in ((1, 0), (0, 1))}
    v1[(-1, 0)], v1[(0, -1)] = v1[(1, 0)].conjugate(), v1[(0, 1)].conjugate()
    v2_double = -z((2, 0)) * g2 * v1[(1, 0)] ** 2
    v2_difference = -z((1, -1)) * g2 * 2 * v1[(1, 0)] * v1[(0, -1)]
    exact = -z((2, -1)) * 2 * g2 * (v1[(1, 0)] * v2_difference + v1[(0, -1)] * v2_double)
    v2_double_upper = -z((0, 2)) * g2 * v1[(0, 1)] ** 2
    v2_difference_upper = -z((-1, 1)) * g2 * 2 * v1[(0, 1)] * v1[(-1, 0)]
    exact_upper = -z((-1, 2)) * 2 * g2 * (v1[(0, 1)] * v2_difference_upper
                                         + v1[(-1, 0)] * v2_double_upper)
    print(f"g2 behind 50 ohm and 1 pF: lower {abs(orders[3][(2, -1)][0]):.4e}, "
          f"upper {abs(orders[3][(-1, 2)][0]):.4e}")
    assert orders[3][(2, -1)][0] == pytest.approx(exact, rel=1e-9)
    assert orders[3][(-1, 2)][0] == pytest.approx(exact_upper, rel=1e-9)
    assert abs(exact) != pytest.approx(abs(exact_upper), rel=1e-3)


def test_charge_is_weighted_by_frequency():
    # q = c3 v^3 on a resistor: the IM3 current is j w q at 2 f1 - f2
    c3, conductance, drive = 1e-13, 0.01, 1e-4
    orders = solve_third_order(static_network(conductance), drive_at("n", drive),
                               [Nonlinearity("charge", "n", None, [("n", None)], {(3,): c3},
                                             charge=True)])
    v1 = drive / 2 / conductance
    omega = 2 * math.pi * (2 * F1 - F2)
    exact = -1j * omega * 3 * c3 * v1 ** 3 / conductance
    print(f"cubic charge: IM3 {orders[3][(2, -1)][0]:.4e}, exact {exact:.4e}")
    assert orders[3][(2, -1)][0] == pytest.approx(exact, rel=1e-12)


def test_two_controls_and_sign():
    # i = k u w from node a to ground, with u = v(a) and w = v(a) - v(b): a known product
    k = 0.05
    network = Network(["a", "b"], lambda f: np.array([[0.02, -0.01], [-0.01, 0.03]]), F1, F2)
    orders = solve_third_order(network, drive_at("a", 1e-4),
                               [Nonlinearity("cross", "a", None, [("a", None), ("a", "b")],
                                             {(1, 1): k})])
    inverse = np.linalg.inv(np.array([[0.02, -0.01], [-0.01, 0.03]]))
    v = inverse @ np.array([0.5e-4, 0])
    u, w = v[0], v[0] - v[1]
    current = k * 2 * u * w
    exact = -inverse @ np.array([current, 0])
    assert orders[2][(1, 1)] == pytest.approx(exact, rel=1e-12)
    flipped = solve_third_order(network, drive_at("a", 1e-4),
                                [Nonlinearity("cross", "a", None, [("a", None), ("a", "b")],
                                              {(1, 1): -k})])
    assert flipped[2][(1, 1)] == pytest.approx(-exact, rel=1e-12)
    print("a two-control product lands with its sign")


def test_iip3_factor_of_two():
    base = iip3_dbm(1e-3, R_SOURCE, [1e-2, 1e-2], [1e-7, 1e-7])
    doubled = iip3_dbm(1e-3, R_SOURCE, [1e-2, 1e-2], [1e-7, 2e-7])
    print(f"IIP3 {base:.3f} dBm, with one IM3 doubled {doubled:.3f} dBm")
    assert base - doubled == pytest.approx(10 * math.log10(2), abs=1e-9)
    with pytest.raises(VolterraError):
        iip3_dbm(1e-3, R_SOURCE, [1e-2, 0], [1e-7, 1e-7])


def test_bad_terms_and_singular_network():
    network = static_network(0.0)
    with pytest.raises(VolterraError, match="singular"):
        solve_third_order(network, drive_at("n", 1e-4), [])
    with pytest.raises(VolterraError, match="degree"):
        solve_third_order(static_network(0.01), drive_at("n", 1e-4),
                          [Nonlinearity("bad", "n", None, [("n", None)], {(4,): 1.0})])
    with pytest.raises(VolterraError, match="not in the network"):
        solve_third_order(static_network(0.01), drive_at("m", 1e-4), [])
    print("a singular network, a fourth-order term and an unknown node are refused")


def test_surface_fit_recovers_known_polynomial():
    rng = np.random.default_rng(7)
    u, w = np.meshgrid(np.arange(-0.06, 0.0601, 0.002), np.arange(-0.05, 0.0501, 0.01))
    u, w = u.ravel() + 0.8, w.ravel() + 0.6
    du, dw = u - 0.8, w - 0.6
    known = {(1, 0): 0.03, (0, 1): 0.002, (2, 0): 0.04, (1, 1): 0.008, (3, 0): -0.027,
             (2, 1): 0.019, (0, 2): -0.0015}
    current = 5e-3 + sum(k * du ** a * dw ** b for (a, b), k in known.items())
    current = current + rng.normal(0, 1e-9, current.shape)
    found = taylor_fit("surface", (u, w), current, (0.8, 0.6), (0.04, 0.05), (5, 3), 1e-3).terms
    for key, value in known.items():
        print(f"term {key}: {found[key]:.5g} for {value:.5g}")
        assert found[key] == pytest.approx(value, rel=0.02, abs=2e-5)


def test_curve_fit_and_charge_terms():
    v = np.arange(0.2, 0.4001, 0.01)
    capacitance = 1e-13 + 4e-13 * (v - 0.3) + 9e-13 * (v - 0.3) ** 2
    curve = taylor_curve(v, capacitance, 0.3, 0.05, degree=3)
    terms = charge_terms(curve)
    assert terms[(2,)] == pytest.approx(2e-13, rel=1e-6)
    assert terms[(3,)] == pytest.approx(3e-13, rel=1e-6)
    with pytest.raises(FitError):
        taylor_curve(v, capacitance, 0.3, 0.005, degree=3)
    with pytest.raises(FitError, match="nan"):
        taylor_curve(v, capacitance * np.nan, 0.3, 0.05)
    print("a capacitance curve gives its charge terms; too few points or nan are refused")


def result(code, iip3):
    return CodeResult(code=code, gain_db=18.0, nf_db=2.5, iip3_dbm=iip3, fundamental=(1, 1),
                      im3=(1e-5, 1e-5))


def test_best_code_in_both_orders():
    values = {0: 9.0, 3: -1.0, 11: 4.5, 17: 6.8, 18: 6.1, 25: 2.0}
    forward = [result(code, iip3) for code, iip3 in values.items()]
    chosen = best_code(forward)
    again = best_code(forward[::-1])
    print(f"best code {chosen.code} either way, aux off left out")
    assert chosen.code == again.code == 17
    tie = best_code([result(12, 5.0), result(9, 5.0)])
    assert tie.code == 9
    with pytest.raises(ModelError):
        best_code([result(0, 3.0)])
    with pytest.raises(ModelError):
        best_code([result(4, float("nan"))])


def test_characterisation_round_trip_and_refusals(tmp_path):
    data = {"frequency": np.array([1e9, 2e9]), "points": {0: {"x": 0.5}},
            "noise": {0: {"xm1": 1e-22}}, "admittance": {"core0": {"nodes": ["x"],
                                                                   "y": np.array([[[1 + 2j]], [[3j]]])}}}
    path = tmp_path / "characterisation.json"
    save(data, path)
    back = load(path)
    assert back["points"][0]["x"] == 0.5
    assert back["admittance"]["core0"]["y"][1][0][0] == 3j
    with pytest.raises(CharacteriseError, match="not found"):
        load(tmp_path / "missing.json")
    path.write_text(path.read_text()[:40])
    with pytest.raises(CharacteriseError, match="not a characterisation"):
        load(path)
    path.write_text(json.dumps({"points": [1, 2]}))
    with pytest.raises(CharacteriseError, match="not a characterisation"):
        load(path)
    print("a missing, truncated or misshapen characterisation is refused")


def test_probed_subcircuit():
    text = (".subckt core d g s vss\nXM1 x g s vss nmos w=1u\nXM2 d b x vss nmos w=2u\n"
            ".ends core\n")
    probe, ports = probed(text, "core", ["x"], "core_probe")
    assert ports == ["d", "g", "s", "vss", "x"]
    assert probe.splitlines()[0] == ".subckt core_probe d g s vss x"
    with pytest.raises(NetlistError, match="no inner net"):
        probed(text, "core", ["y"], "core_probe")
    with pytest.raises(NetlistError, match="no subcircuit"):
        probed(text, "other", ["x"], "core_probe")
    with pytest.raises(NetlistError, match="no .ends"):
        probed(text.replace(".ends core\n", ""), "core", ["x"], "core_probe")
    print("a probed copy brings x out; a missing net, cell or .ends is refused")


# Synthetic characterisation: a resistive network round one core, devices as known polynomials
MAIN_G1, MAIN_G2, MAIN_G3 = 0.03, 0.05, -0.03
LINK = 1.0
LOAD = 0.01
LEAK = 1e-3
BYPASS = 1e3


def stamp(nodes, conductance, count):
    size = len(nodes)
    y = np.zeros((count, size, size), dtype=complex)
    if size == 1:
        y[:, 0, 0] = conductance
    else:
        y[:, 0, 0] = y[:, 1, 1] = conductance
        y[:, 0, 1] = y[:, 1, 0] = -conductance
    return {"nodes": list(nodes), "y": y}


def device_grid(centre, spans, function):
    axes = [np.arange(middle - span, middle + span + step / 2, step)
            for middle, (span, step) in zip(centre, spans)]
    vgs, vds, vs = (axis.ravel() for axis in np.meshgrid(*axes, indexing="ij"))
    return {"vgs": vgs, "vds": vds, "vs": vs, "current": function(vgs - centre[0], vds - centre[1],
                                                                     vs - centre[2])}


def synthetic(main=None):
    """A characterisation whose only nonlinear device at code 0 is M1, in its vgs alone."""
    frequency = grid()
    count = len(frequency)
    point = {"d": 1.0, "gm": 0.8, "ga": 0.0, "vbc": 1.1, "s": 0.0, "x": 0.5, "vaux": 0.0}
    points = {code: dict(point, ga=0.3 + 0.005 * code if code else 0.0) for code in range(32)}
    admittance = {"link_in": stamp(("rfin", "gm"), LINK, count),
                  "link_out": stamp(("x", "d"), LINK, count),
                  "link_mixer": stamp(("d", "rfout"), LINK, count),
                  "load": stamp(("x",), LOAD, count),
                  "source": stamp(("s",), BYPASS, count),
                  "cascode_gate": stamp(("vbc",), BYPASS, count)}
    for node in ("gm", "lgin", "vbm", "ga", "vaux", "xb", "out_on", "out_off"):
        admittance[f"leak_{node}"] = stamp((node,), LEAK, count)
    for code in range(32):
        core = np.zeros((count, 2, 2), dtype=complex)
        core[:, 0, 1] = MAIN_G1
        admittance[f"core{code}"] = {"nodes": ["x", "gm"], "y": core}

    main = main or (lambda u, w, z: 5e-3 + MAIN_G1 * u + MAIN_G2 * u ** 2 + MAIN_G3 * u ** 3)
    fine, coarse = (0.08, 0.002), (0.08, 0.01)
    dc = {"main": device_grid((0.8, 0.5, 0.0), (fine, coarse, coarse), main),
          "aux": device_grid((0.3, 0.5, 0.0), ((0.32, 0.002), coarse, coarse),
                             lambda u, w, z: 1e-6 * np.exp((u + 0.3) / 0.04) * (1 + 0.1 * w - 0.2 * z)),
          "cascode": device_grid((0.6, 0.5, 0.5), (fine, (0.24, 0.02), coarse),
                                 lambda u, w, z: 5e-3 + 0.06 * u + 1e-3 * w - 0.01 * z)}
    rfout, source = np.meshgrid(np.arange(-0.15, 0.1501, 0.002), np.arange(-0.12, 0.1201, 0.02))
    dc["switch"] = {"u": rfout.ravel(), "w": source.ravel(),
                    "currents": {"rfout": (source - rfout).ravel() / 30.0}}
    sweep = np.arange(-0.3, 1.3001, 0.004)
    charge = {swept: {"v": sweep, "c": {swept: np.full(len(sweep), 1e-15)}}
              for swept in ("gm", "ga", "x", "d", "vbc", "rfout")}
    noise = {code: {"xm1": 0.0, "xma": 0.0, "xm2": 0.0} for code in range(32)}
    return {"frequency": frequency, "points": points, "admittance": admittance, "dc": dc,
            "charge": charge, "noise": noise, "temp": 27.0}


def test_every_device_is_controlled_by_its_terminals():
    # Take each device's terminals from the core's own schematic
    amplifier = Amplifier(synthetic())
    found = {element.name: element for element in amplifier.nonlinearities(5)}
    for role, device in core_devices().items():
        terminals = {node for node in device.nodes if node not in AC_GROUNDS}
        controls = {node for pair in found[role].controls for node in pair if node is not None}
        print(f"{role} ({device.names[0]}, {device.units} units): terminals {sorted(terminals)}, controls {sorted(controls)}")
        assert terminals <= controls, f"{role} leaves out {sorted(terminals - controls)}"
        assert {found[role].a, found[role].b} <= terminals
    switch = found["switch"]
    assert {"rfout", "out_on"} <= {node for pair in switch.controls for node in pair if node}


def test_missing_terminal_is_seen():
    # A cascode wired as before, against x and d only, must fail the same check
    amplifier = Amplifier(synthetic())
    cascode = amplifier.device("cascode", 5)
    old = Nonlinearity("cascode", "d", "x", [("x", None), ("d", None)], cascode.terms)
    drain, gate, source, _ = core_devices()["cascode"].nodes
    controls = {node for pair in old.controls for node in pair if node is not None}
    print(f"cascode against x and d: {gate} missing")
    assert gate not in controls and {drain, source} <= controls


def test_main_device_alone_against_closed_form():
    # With the aux off and every other part linear, IIP3 follows from g1 and g3 at M1's gate
    amplifier = Amplifier(synthetic())
    result = amplifier.evaluate(0)
    network = amplifier.network(0)
    drive = np.zeros(len(network.nodes), dtype=complex)
    drive[network.index("rfin")] = 1 / R_SOURCE
    divider = abs(np.linalg.solve(network.matrix_at(F1), drive)[network.index("gm")])
    gate_peak = math.sqrt(4 * MAIN_G1 / (3 * abs(MAIN_G3)))
    exact = 10 * math.log10((gate_peak / divider) ** 2 / (8 * R_SOURCE) / 1e-3)
    print(f"M1 alone: model {result.iip3_dbm:.4f} dBm, closed form {exact:.4f} dBm")
    assert result.iip3_dbm == pytest.approx(exact, abs=0.01)

    # A doubled g3 moves it by 3 dB, so a factor of 2 cannot pass
    doubled = Amplifier(synthetic(lambda u, w, z: 5e-3 + MAIN_G1 * u + MAIN_G2 * u ** 2
                                  + 2 * MAIN_G3 * u ** 3)).evaluate(0)
    assert result.iip3_dbm - doubled.iip3_dbm == pytest.approx(10 * math.log10(2), abs=0.01)


def test_fit_refuses_a_step():
    # A 0.1% step in a smooth current, like the one the default tolerance left, is refused
    vgs = np.arange(0.3, 0.5001, 0.002)
    current = 1e-4 * np.exp((vgs - 0.4) / 0.035)
    smooth = taylor_fit("smooth", (vgs,), current, (0.4,), (0.04,), (9,), 4e-5)
    print(f"smooth exponential: residual {smooth.residual:.1e}")
    stepped = current * np.where(vgs > 0.411, 1.001, 1.0)
    with pytest.raises(FitError, match="residual"):
        taylor_fit("stepped", (vgs,), stepped, (0.4,), (0.04,), (9,), 4e-5)


UNITS_CORE = """.subckt suil_rf d gm ga vbc s x vss
XM1_1 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_2 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XMA x ga s vss sg13_lv_nmos w=100u l=0.13u ng=20
XM2_1 d vbc x vss sg13_lv_nmos w=40u l=0.13u ng=16 rfmode=1
.ends suil_rf
"""


def test_devices_gather_their_units():
    # Count units by name, one instance standing for a whole device too
    devices = core_devices(UNITS_CORE)
    print({role: device.units for role, device in devices.items()})
    assert (devices["main"].units, devices["aux"].units, devices["cascode"].units) == (2, 1, 1)
    assert devices["main"].combined() == "w=4.8u l=0.13u ng=4 rfmode=1"
    assert devices["aux"].combined() == "w=100u l=0.13u ng=20"


def test_unlike_units_are_refused():
    # A unit of another size, or wired elsewhere, must fail
    for old, new in (("XM1_2 x gm s vss sg13_lv_nmos w=2.4u", "XM1_2 x gm s vss sg13_lv_nmos w=2.6u"),
                     ("XM1_2 x gm s", "XM1_2 x ga s")):
        with pytest.raises(CharacteriseError, match="differs"):
            core_devices(UNITS_CORE.replace(old, new))
    with pytest.raises(CharacteriseError, match="no device xma"):
        core_devices(UNITS_CORE.replace("XMA x ga", "XMB x ga"))


def test_spice_numbers_and_combined_units():
    # Read scale suffixes, refuse a garbled number and a unit with no width
    from suil.characterise import spice_number
    assert spice_number("2.4u") == pytest.approx(2.4e-6)
    assert spice_number("10meg") == pytest.approx(1e7)
    assert spice_number("48") == 48
    with pytest.raises(CharacteriseError):
        spice_number("2.4uu")
    with pytest.raises(CharacteriseError, match="no w="):
        core_devices(UNITS_CORE.replace("w=2.4u ", "")).get("main").combined()
