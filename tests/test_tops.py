# Top cells in the command benches

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from suil import tops
from suil.bench import (Bench, BenchError, code_alters, core_sources, fixture, supply_power,
                        top_argument)

ROOT = Path(__file__).resolve().parents[1]
VOLTS = {"SIGNOFF_VDD": "0.8", "SIGNOFF_VDD_D": "1.2"}


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench",
                                                  ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


function = load_bench("function")


@pytest.fixture
def folder(tmp_path, monkeypatch):
    # Give a bench the environment that signoff sets, less the supplies
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    for name in VOLTS:
        monkeypatch.delenv(name, raising=False)
    return run


def supply(monkeypatch, **volts):
    for name, value in volts.items():
        monkeypatch.setenv(name, value)


def lines(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


def test_fixture_of_the_amplifier():
    text = fixture(5)
    print(text)
    assert lines(text, "Xlna") == [
        "Xlna rfin rfout iref en code0 code1 code2 code3 code4 vdd 0 suil_lna"]
    assert lines(text, "Vdd") == ["Vdd vdd 0 {vdd}"]
    assert lines(text, "Ven") == ["Ven en 0 {vdd}"]
    assert lines(text, "Vcode") == ["Vcode0 code0 0 {vdd}", "Vcode1 code1 0 0",
                                    "Vcode2 code2 0 {vdd}", "Vcode3 code3 0 0",
                                    "Vcode4 code4 0 0"]


def test_fixture_of_the_lv_version():
    text = fixture(31, top=tops.top("suil_lna_lv"))
    print(text)
    assert lines(text, "Xlna") == [
        "Xlna rfin rfout iref en code0 code1 code2 code3 code4 vdd vdd_d 0 suil_lna_lv"]
    assert lines(text, "Vdd") == ["Vdd vdd 0 {vdd}", "Vdd_d vdd_d 0 {vdd_d}"]
    assert lines(text, "Ven") == ["Ven en 0 {vdd_d}"]
    assert lines(text, "Vcode") == [f"Vcode{bit} code{bit} 0 {{vdd_d}}" for bit in range(5)]


def test_ports_match_the_schematics():
    for top in tops.TOPS.values():
        text = top.schematic.read_text()
        found = re.search(rf"(?m)^\.subckt {top.name} (.*)$", text)
        print(f"{top.name}: {found[1] if found else 'no .subckt line'}")
        assert found and tuple(found[1].split()) == top.ports


def microns(text):
    assert text.endswith("u"), text
    return float(text[:-1])


def instance(top, name):
    """Cell and the top's nets on each of its ports, for one instance in the top schematic."""
    words = re.search(rf"(?m)^{name} (.*)$", top.schematic.read_text())[1].split()
    cell = words[-1]
    text = (ROOT / "circuit" / f"{cell}.sp").read_text()
    ports = re.search(rf"(?m)^\.subckt {cell} (.*)$", text)[1].split()
    return text, dict(zip(ports, words[:-1]))


def devices(text, polarity):
    """(drain, gate, source, finger width, length) of every kit device of the polarity."""
    found = []
    for match in re.finditer(rf"(?m)^X\S+ (\S+) (\S+) (\S+) \S+ sg13_lv_{polarity} "
                             rf"w=(\S+) l=(\S+) ng=(\d+)", text):
        drain, gate, source, width, length, fingers = match.groups()
        found.append((drain, gate, source, microns(width) / int(fingers), microns(length)))
    return found


@pytest.mark.parametrize("name", sorted(tops.TOPS))
def test_sense_fingers_follow_the_schematics(name):
    top = tops.top(name)

    # RF devices, found in the core by the top's nets on their terminals
    text, nets = instance(top, "Xrf")
    for device in top.devices:
        wanted = tuple(node.removeprefix("xlna.") for node in
                       (device.drain, device.gate, device.source))
        fingers = {finger for drain, gate, source, finger, _ in devices(text, "nmos")
                   if (nets[drain], nets[gate], nets[source]) == wanted}
        print(f"{name} {device.name}: fingers {fingers} um, sense copy {device.finger}")
        assert fingers == {microns(device.finger)}

    # Mirror legs, found by the node that each feeds from the gate line
    text, nets = instance(top, "Xmirror")
    gate = top.pbias.rsplit(".", 1)[1]
    for leg in top.legs:
        node = leg.drain.removeprefix("xlna.")
        fingers = {(finger, length) for drain, pmos_gate, _, finger, length in devices(text, "pmos")
                   if nets.get(drain) == node and pmos_gate == gate}
        print(f"{name} {leg.name}: fingers {fingers} um, sense copy {leg.finger}")
        assert fingers == {(microns(leg.finger[0]), microns(leg.finger[1]))}


def test_lv_bench_reads_both_supplies(folder, monkeypatch):
    supply(monkeypatch, **VOLTS)
    bench = Bench("rf", ["--top", "suil_lna_lv"])
    print(f"volts {bench.volts}, pins at {bench.pin_volts} V")
    assert bench.volts == {"vdd": 0.8, "vdd_d": 1.2}
    assert bench.vdd == 0.8
    assert code_alters(bench, 1) == ["alter Vcode0 dc = 1.2", "alter Vcode1 dc = 0",
                                     "alter Vcode2 dc = 0", "alter Vcode3 dc = 0",
                                     "alter Vcode4 dc = 0"]
    assert "suil_lna_lv.sp" in bench.deck_text("title", "* body")


def test_unknown_top_is_refused(folder, monkeypatch):
    supply(monkeypatch, **VOLTS)
    with pytest.raises(BenchError, match="unknown top cell 'suil_lna_hv'.*suil_lna, suil_lna_lv"):
        Bench("rf", ["--top", "suil_lna_hv"])
    with pytest.raises(tops.TopError, match="unknown top cell 'lna'"):
        tops.top("lna")
    assert not any(folder.iterdir())
    print("an unknown top names itself and the known ones")


@pytest.mark.parametrize("arguments", [[], ["--top"], ["--top", "suil_lna", "--top"]],
                         ids=["none", "no name", "extra"])
def test_missing_top_is_refused(arguments):
    expected = "give the top cell as --top suil_lna or --top suil_lna_lv"
    with pytest.raises(BenchError, match=expected):
        top_argument("rf", arguments)
    print(f"{arguments}: refused")


def test_equals_form_is_read():
    assert top_argument("rf", ["--top=suil_lna_lv"]).name == "suil_lna_lv"


def test_missing_digital_supply_is_refused(folder, monkeypatch):
    supply(monkeypatch, SIGNOFF_VDD="0.8")
    with pytest.raises(BenchError, match="SIGNOFF_VDD_D not set.*suil_lna_lv.*vdd_d"):
        Bench("function", ["--top", "suil_lna_lv"])
    assert not any(folder.iterdir())
    print("a missing SIGNOFF_VDD_D is named, and nothing is written")


def test_amplifier_needs_no_digital_supply(folder, monkeypatch):
    supply(monkeypatch, SIGNOFF_VDD="1.2")
    bench = Bench("rf", ["--top", "suil_lna"])
    assert bench.volts == {"vdd": 1.2}


def test_supply_that_is_not_a_number_is_refused(folder, monkeypatch):
    supply(monkeypatch, SIGNOFF_VDD="0.8", SIGNOFF_VDD_D="high")
    with pytest.raises(BenchError, match="SIGNOFF_VDD_D is 'high', not a voltage"):
        Bench("rf", ["--top", "suil_lna_lv"])


def test_model_bench_refuses_a_top_without_model(folder, monkeypatch):
    supply(monkeypatch, **VOLTS)
    with pytest.raises(BenchError, match="model serves suil_lna alone, not suil_lna_lv"):
        Bench("model", ["--top", "suil_lna_lv"])


def test_power_is_summed_over_both_supplies():
    # 5 mA from 0.8 V and 1.5 mA from 1.2 V, with a start-up spike outside the window
    time = np.linspace(0, 1e-6, 501)
    currents = {"vdd": np.full_like(time, -5e-3), "vdd_d": np.full_like(time, -1.5e-3)}
    currents["vdd"][time < 0.5e-6] = -50e-3
    shares = supply_power({"vdd": 0.8, "vdd_d": 1.2}, time, currents, (time[400], time[500]))
    print(f"shares {shares}, total {sum(shares.values()):.4f} mW")
    assert shares["vdd"] == pytest.approx(4.0, rel=1e-9)
    assert shares["vdd_d"] == pytest.approx(1.8, rel=1e-9)
    assert sum(shares.values()) == pytest.approx(5.8, rel=1e-9)


def test_lv_trim_holds_the_core_at_its_operating_point():
    values = {"xlna.x1": 0.45, "xlna.d": 0.8, "xlna.vbm": 0.52, "xlna.vbc2": 0.61,
              "xlna.x2": 0.3}
    text = core_sources(tops.top("suil_lna_lv").core, values)
    print(text)
    assert text.splitlines() == ["Vx1 x1 0 0.45", "Vd d 0 0.8", "Vgm gm 0 0.52", "Vga ga 0 0",
                                 "Vbc2 vbc2 0 0.61", "Vs s 0 0", "Vx2 x2 0 0.3"]
    assert tops.top("suil_lna_lv").core.read == "x1"


def test_amplifier_trim_leaves_node_x_free():
    values = {"xlna.d": 1.1, "xlna.vbm": 0.52, "xlna.vbc": 0.9}
    text = core_sources(tops.top("suil_lna").core, values)
    assert text.splitlines() == ["Vd d 0 1.1", "Vgm gm 0 0.52", "Vga ga 0 0", "Vbc vbc 0 0.9",
                                 "Vs s 0 0"]


def test_function_deck_of_the_amplifier():
    text = function.deck(tops.top("suil_lna"))
    assert lines(text, "Xlna") == [
        "Xlna rfin rfout iref en code0 code1 code2 code3 code4 vdd 0 suil_lna"]
    assert lines(text, "Vdd") == ["Vdd vdd 0 pwl(0 0 20n {vdd})"]
    assert lines(text, "Vpins") == ["Vpins vpins 0 pwl(0 0 20n {vdd})"]
    assert lines(text, "XS") == [
        "XSm1 sm1_d sm1_g sm1_s 0 sg13_lv_nmos w=1.2u l=0.13u ng=1",
        "XSm2 sm2_d sm2_g sm2_s 0 sg13_lv_nmos w=10u l=0.13u ng=1",
        "XSfeed sfeed_d spbias vdd vdd sg13_lv_pmos w=48u l=1u ng=1",
        "XStop stop_d spbias vdd vdd sg13_lv_pmos w=48u l=1u ng=1"]
    assert "let supply_ua = -i(Vdd)*1e6" in text
    assert ("let head_bias = (head_feed_min + head_top_min - abs(head_feed_min - head_top_min))/2"
            in text)
    print("suil_lna's function deck keeps its one supply and two mirror legs")


def test_function_deck_of_the_lv_version():
    text = function.deck(tops.top("suil_lna_lv"))
    assert lines(text, "Vdd") == ["Vdd vdd 0 pwl(0 0 20n {vdd})",
                                  "Vdd_d vdd_d 0 pwl(0 0 20n {vdd_d})"]
    assert lines(text, "Vpins") == ["Vpins vpins 0 pwl(0 0 20n {vdd_d})"]
    assert lines(text, "Ven_in") == ["Ven_in en_in 0 pwl(0 0 {ten} 0 {ten+100p} {vdd_d})"]
    assert lines(text, "Vcode_in") == [
        "Vcode_in code_in 0 pwl(0 0 20n {vdd_d} {tstep} {vdd_d} {tstep+100p} 0)"]
    assert lines(text, "Esm1_d") == ["Esm1_d sm1_d 0 xlna.x1 0 1"]
    assert lines(text, "Esm2_s") == ["Esm2_s sm2_s 0 xlna.x2 0 1"]
    legs = lines(text, "XSfeed") + lines(text, "XStop")
    assert legs == ["XSfeed sfeed_d spbias vdd_d vdd_d sg13_lv_pmos w=48u l=1u ng=1",
                    "XSfeed2 sfeed2_d spbias vdd_d vdd_d sg13_lv_pmos w=48u l=1u ng=1",
                    "XStop stop_d spbias vdd_d vdd_d sg13_lv_pmos w=48u l=1u ng=1"]
    assert "let supply_ua = -(i(Vdd) + i(Vdd_d))*1e6" in text
    assert lines(text, "meas tran head_") == [
        f"meas tran head_{leg}_min min head_{leg} from=3.10u to=3.13u"
        for leg in ("feed", "feed2", "top")]
    assert lines(text, "let head_bias") == [
        "let head_bias = (head_feed_min + head_feed2_min - abs(head_feed_min - head_feed2_min))/2",
        "let head_bias = (head_bias + head_top_min - abs(head_bias - head_top_min))/2"]
    print("suil_lna_lv's function deck sums both supplies and watches three mirror legs")


def test_function_figures_are_read():
    log = "\n".join(f"{name} = {index + 1}.5e+00" for index, name in enumerate(function.FIGURES))
    values = function.printed("Note: run\n" + log + "\n")
    assert values["gain_powerup_db"] == 1.5
    assert values["supply_off_ua"] == len(function.FIGURES) + 0.5


@pytest.mark.parametrize("case, message", [
    ("missing", "holds 0 values of headroom_mv"),
    ("nan", "headroom_mv = nan"),
    ("garbled", "headroom_mv = 1.2x is not a number")])
def test_function_figure_that_is_not_read_fails(case, message):
    log = {name: f"{name} = 1.0" for name in function.FIGURES}
    if case == "missing":
        del log["headroom_mv"]
    else:
        log["headroom_mv"] = "headroom_mv = " + ("nan" if case == "nan" else "1.2x")
    with pytest.raises(BenchError, match=message):
        function.printed("\n".join(log.values()))
    print(f"{case}: refused")


def test_twotone_centre_is_taken_out_of_the_arguments():
    twotone = load_bench("twotone")
    assert twotone.centre_argument(["--top", "suil_lna_lv", "--centre", "12"]) == (
        12, ["--top", "suil_lna_lv"])
    assert twotone.centre_argument(["--top", "suil_lna"]) == (None, ["--top", "suil_lna"])


@pytest.mark.parametrize("words", [["--centre"], ["--centre", "0"], ["--centre", "32"],
                                   ["--centre", "twelve"]])
def test_twotone_centre_outside_the_codes_fails(words):
    twotone = load_bench("twotone")
    with pytest.raises(BenchError, match="--centre takes a code from 1 to 31"):
        twotone.centre_argument(["--top", "suil_lna_lv"] + words)
