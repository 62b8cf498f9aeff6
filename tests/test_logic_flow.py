# Control logic bench, flow reports and netlist generator

import importlib.util

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases"


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("benches/logic.py", "suil_logic_bench")
flow = load("flow/run.py", "suil_flow_run")
netlist = load("flow/netlist.py", "suil_ctrl_netlist")


def case(name):
    return (CASES / name).read_text()


# Testbench output

def test_logic_clean():
    assert logic.parse(case("logic_clean.txt")) == (0, 0)
    print("clean testbench output: 0 failures, 0 unknowns")


def test_logic_failures_counted():
    assert logic.parse(case("logic_failure.txt")) == (2, 2)
    print("failing testbench output: 2 failures, 2 unknowns")


@pytest.mark.parametrize("name, message", [
    ("logic_no_summary.txt", "no summary line"),
    ("logic_garbled.txt", "unparsed line 3"),
    ("logic_miscount.txt", "but 1 and 0 were listed"),
])
def test_logic_refuses(name, message):
    with pytest.raises(logic.BenchError, match=message) as error:
        logic.parse(case(name))
    print(f"{name}: {error.value}")


def test_logic_summary_last():
    text = case("logic_clean.txt") + "testbench: late line\n"
    with pytest.raises(logic.BenchError, match="follows the summary"):
        logic.parse(text)


# Routing log and DRC report

def test_route_clean():
    assert flow.parse_route_log(case("route_clean.log")) == (0, 0)
    print("clean routing log: the last pass has 0 violations and 0 antenna nets")


def test_route_violations():
    assert flow.parse_route_log(case("route_violations.log")) == (3, 1)
    print("routing log with violations: 3 DRC, 1 antenna net")


@pytest.mark.parametrize("name, message", [
    ("route_no_summary.log", "no violation count line"),
    ("route_garbled.log", "unparsed violation count line"),
])
def test_route_refuses(name, message):
    with pytest.raises(flow.FlowError, match=message) as error:
        flow.parse_route_log(case(name))
    print(f"{name}: {error.value}")


def test_drc_report():
    assert flow.parse_drc_report("") == 0
    assert flow.parse_drc_report(case("route_drc.rpt")) == 2
    with pytest.raises(flow.FlowError, match="unparsed DRC report line"):
        flow.parse_drc_report(case("route_drc_garbled.rpt"))
    print("DRC report: empty is 0, two entries are 2, a stray line fails")


# Timing session output

def test_timing_clean():
    assert flow.parse_timing(case("timing_slow.log"), "slow") == (58.1131, 40.5779, 0)
    print("slow corner timing read: 58.1131 ns setup, 40.5779 ns hold, 0 unrouted")


@pytest.mark.parametrize("name, corner, message", [
    ("timing_unconstrained.log", "slow", "unparsed slack line"),
    ("timing_no_setup.log", "slow", "no setup line"),
    ("timing_error.log", "slow", "ERROR ORD-0001"),
    ("timing_slow.log", "fast", "did not report its corner"),
])
def test_timing_refuses(name, corner, message):
    with pytest.raises(flow.FlowError, match=message) as error:
        flow.parse_timing(case(name), corner)
    print(f"{name} at {corner}: {error.value}")


# Netlist generator

def kit_ports():
    return netlist.read_kit_ports(netlist.kit_spice().read_text())


def test_netlist_known_result():
    text = netlist.to_spice(case("ctrl_final.v"), kit_ports())
    assert text == case("ctrl_final.sp")
    print(f"small netlist gives the known SPICE, {text.count(chr(10) + 'X')} cells")


def test_netlist_subckt_line():
    line = next(line for line in case("ctrl_final.sp").splitlines() if line.startswith(".subckt"))
    committed = (ROOT / "circuit" / "suil_ctrl.sp").read_text().splitlines()
    assert line in committed
    assert line == (".subckt suil_ctrl en code0 code1 code2 code3 code4 sel0 sel1 sel2 sel3 sel4 "
                    "selb0 selb1 selb2 selb3 selb4 bias_en bias_en_b vdd vss")


@pytest.mark.parametrize("name, message", [
    ("ctrl_unknown_cell.v", "sg13g2_nand2_9, which is not a kit cell"),
    ("ctrl_unconnected.v", "_10_.B is unconnected"),
    ("ctrl_ports.v", r"missing \['selb4'\]"),
])
def test_netlist_refuses(name, message):
    with pytest.raises(netlist.NetlistError, match=message) as error:
        netlist.to_spice(case(name), kit_ports())
    print(f"{name}: {error.value}")


def test_netlist_refuses_assign():
    text = case("ctrl_final.v").replace("endmodule", " assign bias_en = en;\nendmodule")
    with pytest.raises(netlist.NetlistError, match="assign"):
        netlist.to_spice(text, kit_ports())


def test_kit_port_order():
    ports = kit_ports()
    assert ports["sg13g2_nand2_1"] == ["Y", "A", "B", "VDD", "VSS"]
    assert ports["sg13g2_fill_1"] == ["VDD", "VSS"]
    print(f"kit SPICE read: {len(ports)} cells")
