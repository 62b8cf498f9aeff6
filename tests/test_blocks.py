# Block check reductions

import numpy as np
import pytest

from suil.blocks import BlockError, aux_code_shifts, null_voltage

SWEEP = np.linspace(-20e-3, 20e-3, 41)
GATES = np.linspace(0.15, 0.55, 81)


def core_current(null, slope=0.5, gm=0.027, g2=0.05):
    # Summed drain current against the source node, with g3 in vgs crossing zero at null
    rows = []
    for gate in GATES:
        g3 = slope * (gate - null)
        vgs = -SWEEP
        rows.append(5e-3 + gm * vgs + g2 * vgs ** 2 + g3 * vgs ** 3)
    return np.concatenate(rows)


@pytest.mark.parametrize("null", [0.2617, 0.3852, 0.5])
def test_null_known(null):
    voltage, g3 = null_voltage(core_current(null), SWEEP, GATES)
    print(f"null at {null:.4f} V read as {voltage:.4f} V")
    assert voltage == pytest.approx(null, abs=1e-4)
    assert g3[0] < 0 < g3[-1]


def test_null_either_sign():
    # A g3 that falls through zero gives the same null as one that rises
    voltage, g3 = null_voltage(core_current(0.33, slope=-0.5), SWEEP, GATES)
    assert voltage == pytest.approx(0.33, abs=1e-4)
    assert g3[0] > 0 > g3[-1]
    print("falling g3 reads the same null")


def test_null_refusals():
    with pytest.raises(BlockError, match="no third-order null"):
        null_voltage(core_current(0.9), SWEEP, GATES)
    with pytest.raises(BlockError, match="expected 41 by 81"):
        null_voltage(core_current(0.3)[:-1], SWEEP, GATES)
    with pytest.raises(BlockError, match="must rise"):
        null_voltage(core_current(0.3), SWEEP, GATES[::-1])
    print("no null, a short sweep and a reversed gate axis are refused")


def test_aux_shifts_known():
    nominal = {"ma_current_ua": 30.0, "code_ratio": 1.15}
    samples = [{"ma_current_ua": 30.0 * 1.15 ** shift, "code_ratio": 1.14}
               for shift in (-2.0, 0.5, 1.0)]
    shifts = aux_code_shifts(nominal, samples)
    print(f"shifts {shifts}")
    assert shifts == pytest.approx([-2.0, 0.5, 1.0], abs=1e-9)

    # A current off by a factor of 2 reads as five codes at 15% a code
    doubled = aux_code_shifts(nominal, [{"ma_current_ua": 60.0, "code_ratio": 1.15}])
    assert doubled[0] == pytest.approx(np.log(2) / np.log(1.15))


def test_aux_shifts_refusals():
    nominal = {"ma_current_ua": 30.0, "code_ratio": 1.15}
    with pytest.raises(BlockError, match="printed no code_ratio"):
        aux_code_shifts(nominal, [{"ma_current_ua": 29.0}])
    with pytest.raises(BlockError, match="must be positive"):
        aux_code_shifts(nominal, [{"ma_current_ua": -1.0, "code_ratio": 1.1}])
    with pytest.raises(BlockError, match="does not rise"):
        aux_code_shifts({"ma_current_ua": 30.0, "code_ratio": 0.9}, [])
    print("missing, negative and falling figures are refused")
