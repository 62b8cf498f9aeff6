# ngspice runs and kit header

import pytest

from suil import spice
from suil.spice import SpiceError, error_lines, kit_header, run_ngspice

CLEAN = """clean run
V1 a 0 1
R1 a 0 1k
.control
op
print v(a)
.endc
.end
"""

BROKEN = {
    "unknown command": ("foobar 3", "no such command"),
    "missing vector": ("print v(nowhere)", "is not available"),
}


def deck(tmp_path, name, text):
    path = tmp_path / f"{name}.sp"
    path.write_text(text)
    return path


def test_clean_run(tmp_path):
    log = run_ngspice(deck(tmp_path, "clean", CLEAN), tmp_path,
                      tmp_path / "clean.log")
    print("clean deck runs, log has", len(log.splitlines()), "lines")
    assert "v(a) = 1" in log
    assert (tmp_path / "clean.log").read_text() == log


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_control_errors(tmp_path, case):
    command, message = BROKEN[case]
    text = CLEAN.replace("print v(a)", command)
    with pytest.raises(SpiceError, match=message) as error:
        run_ngspice(deck(tmp_path, "broken", text), tmp_path,
                    tmp_path / "broken.log")
    print(f"{case}: {error.value}")


def test_netlist_errors(tmp_path):
    text = CLEAN.replace("R1 a 0 1k", ".include nowhere.inc\nR1 a 0 1k")
    with pytest.raises(SpiceError, match="Could not find include") as error:
        run_ngspice(deck(tmp_path, "include", text), tmp_path,
                    tmp_path / "include.log")
    print(f"missing include: {error.value}")

    text = CLEAN.replace("R1 a 0 1k", "X1 a 0 nosub")
    with pytest.raises(SpiceError, match="unknown subckt") as error:
        run_ngspice(deck(tmp_path, "subckt", text), tmp_path,
                    tmp_path / "subckt.log")
    print(f"unknown subcircuit: {error.value}")

    with pytest.raises(SpiceError, match="deck not found"):
        run_ngspice(tmp_path / "absent.sp", tmp_path, tmp_path / "absent.log")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 a 0 nosub",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21",
    "run simulation(s) aborted",
    "Warning: Unable to open file out.raw",
    "foobar: no such command available in ngspice",
    "Error on line 3 : r1 a 0 x",
    "'xyz' is not a valid parameter",
    "stderr error: cannot load library",
])
def test_error_patterns(line):
    assert error_lines(f"Circuit: bench\n{line}\nNo. of Data Rows : 3\n") \
        == [line]
    print(f"caught: {line}")


def test_quiet_lines_pass():
    log = ("Note: No compatibility mode selected!\n"
           "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
           "Using SPARSE 1.3 as Direct Linear Solver\n"
           "No. of Data Rows : 35008\n"
           "binary raw file \"bench.raw\"\n")
    assert error_lines(log) == []
    print("ordinary log lines are not errors")


def test_spiceinit(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    path = spice.write_spiceinit(tmp_path)
    lines = path.read_text().splitlines()
    print("\n".join(lines))
    assert lines[:2] == ["set num_threads=1", "set ng_nomodcheck"]
    osdi = [line for line in lines if line.startswith("osdi ")]
    assert any(line.endswith("/psp103.osdi") for line in osdi)
    assert any(line.endswith("/r3_cmc.osdi") for line in osdi)

    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "elsewhere"))
    assert spice.write_spiceinit(tmp_path / "second") is None
    assert not (tmp_path / "second" / ".spiceinit").exists()


def test_kit_header():
    header = kit_header("ss", "wcs", "wcs", -40, 1.08).splitlines()
    print("\n".join(header))
    assert header[0].endswith("/cornerMOSlv.lib mos_ss")
    assert header[1].endswith("/cornerRES.lib res_wcs")
    assert header[2].endswith("/cornerCAP.lib cap_wcs")
    assert header[3:] == [".temp -40", ".param vdd=1.08"]
    assert all(line.startswith(".lib /") for line in header[:3])

    typical = kit_header()
    assert "mos_tt" in typical and "res_typ" in typical
    assert ".temp 27" in typical and ".param vdd=1.2" in typical
    assert "mos_ff" in kit_header("ff", "bcs", "bcs")


def test_kit_header_mismatch():
    header = kit_header(seed=3).splitlines()
    assert header[0].endswith("/cornerMOSlv.lib mos_tt_mismatch")
    assert header[1].endswith("/cornerRES.lib res_typ_mismatch")
    assert header[2].endswith("/cornerCAP.lib cap_typ_mismatch")
    assert header[3] == ".option seed=3"
    for seed in (0, -2, 1.5):
        with pytest.raises(ValueError, match="seed"):
            kit_header(seed=seed)
    print("a mismatch header names the mismatch sections and its seed")


def test_kit_header_refusals(tmp_path, monkeypatch):
    with pytest.raises(ValueError, match="process corner"):
        kit_header("sf")
    with pytest.raises(ValueError, match="res corner"):
        kit_header(res="hot")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError, match="not found"):
        kit_header()
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(SpiceError, match="no OSDI models"):
        spice.write_spiceinit(tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        kit_header()
    print("unknown corners, a missing kit and an unset PDK_ROOT are refused")
