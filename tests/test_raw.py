# Raw file reader

from pathlib import Path

import numpy as np
import pytest

from suil.raw import RawFileError, read_raw, read_raw_plot
from suil.spice import run_ngspice

CASES = Path(__file__).resolve().parent / "cases"
TAU = 1e3 * 1e-9


@pytest.fixture(scope="module")
def rc_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_raw")
    deck = folder / "rc_raw.sp"
    deck.write_text((CASES / "rc_raw.sp").read_text())
    run_ngspice(deck, folder, folder / "rc_raw.log")
    return {"binary": folder / "rc_binary.raw",
            "ascii": folder / "rc_ascii.raw"}


@pytest.mark.parametrize("mode", ["binary", "ascii"])
def test_rc_values(rc_files, mode):
    plots = read_raw(rc_files[mode])
    assert [plot.name for plot in plots] == ["Transient Analysis",
                                              "AC Analysis"]

    # Check the step response
    tran = plots[0]
    assert tran.variables == ["time", "v(in)", "v(out)", "i(v1)"]
    assert not tran.is_complex
    time = tran["time"]
    expected = 1 - np.exp(-time / TAU)
    error = np.max(np.abs(tran["v(out)"] - expected))
    print(f"{mode}: transient {tran.points} points, worst error {error:.2e} V")
    assert tran.points > 500
    assert error < 0.01

    # Check the AC response
    ac = plots[1]
    assert ac.is_complex
    frequency = ac["frequency"]
    assert frequency.dtype == float
    expected = 1 / (1 + 2j * np.pi * frequency * TAU)
    relative = np.max(np.abs(ac["v(out)"] / expected - 1))
    print(f"{mode}: AC {ac.points} points, worst relative error "
          f"{relative:.2e}")
    assert ac.points == 41
    assert relative < 0.01


def test_binary_and_ascii_agree(rc_files):
    binary = read_raw(rc_files["binary"])
    text = read_raw(rc_files["ascii"])
    for plot_binary, plot_text in zip(binary, text):
        for name in plot_binary.variables:
            scale = np.max(np.abs(plot_binary[name])) or 1.0
            difference = np.max(np.abs(plot_binary[name] - plot_text[name]))
            assert difference <= 1e-12 * scale, (plot_binary.name, name)
        print(f"{plot_binary.name}: binary and ASCII agree")


def test_plot_lookup(rc_files):
    plot = read_raw_plot(rc_files["binary"], "ac")
    assert plot.name == "AC Analysis"
    with pytest.raises(RawFileError, match="no plot named like 'noise'"):
        read_raw_plot(rc_files["binary"], "noise")
    with pytest.raises(KeyError, match="no vector"):
        plot["v(nowhere)"]
    print("plot lookup by name works and refuses unknown names")


@pytest.mark.parametrize("mode", ["binary", "ascii"])
@pytest.mark.parametrize("cut", [2, 3, 100, 5000])
def test_truncated(rc_files, tmp_path, mode, cut):
    content = rc_files[mode].read_bytes()
    path = tmp_path / f"cut_{mode}.raw"
    path.write_bytes(content[:-cut])
    with pytest.raises(RawFileError) as error:
        read_raw(path)
    message = str(error.value)
    print(f"{mode} cut by {cut} bytes: {message}")
    assert str(path) in message
    assert "expected" in message and "found" in message


def test_binary_one_byte_short(rc_files, tmp_path):
    ac = read_raw(rc_files["binary"])[1]
    needed = ac.points * 4 * 16
    path = tmp_path / "one_short.raw"
    path.write_bytes(rc_files["binary"].read_bytes()[:-1])
    with pytest.raises(RawFileError, match=f"found {needed - 1} bytes"):
        read_raw(path)
    print("binary file one byte short is refused")


def test_truncated_binary_message(rc_files, tmp_path):
    content = rc_files["binary"].read_bytes()
    tran = read_raw(rc_files["binary"])[0]
    header_end = content.index(b"Binary:\n") + len(b"Binary:\n")
    path = tmp_path / "short.raw"
    path.write_bytes(content[:header_end + 1234])
    with pytest.raises(RawFileError) as error:
        read_raw(path)
    message = str(error.value)
    print(message)
    assert (f"expected {tran.points} points of 4 variables "
            f"({tran.points * 32} bytes), found 1234 bytes") in message


@pytest.mark.parametrize("mode", ["binary", "ascii"])
@pytest.mark.parametrize("old, new, reason", [
    (b"No. Points:", b"No. Pointz:", "unexpected header line"),
    (b"No. Variables: 4", b"No. Variables: x4", "bad 'no. variables'"),
    (b"Flags: real", b"Flags: rea1", "neither real nor complex"),
    (b"\t2\tv(out)\tvoltage", b"\t7\tv(out)\tvoltage", "bad variable line"),
])
def test_garbled_header(rc_files, tmp_path, mode, old, new, reason):
    content = rc_files[mode].read_bytes()
    assert old in content
    path = tmp_path / f"garbled_{mode}.raw"
    path.write_bytes(content.replace(old, new, 1))
    with pytest.raises(RawFileError, match=reason) as error:
        read_raw(path)
    print(f"{mode} {new!r}: {error.value}")
    assert str(path) in str(error.value)


def test_trailing_garbage(rc_files, tmp_path):
    path = tmp_path / "long.raw"
    path.write_bytes(rc_files["binary"].read_bytes() + b"\x01\x02garbage")
    with pytest.raises(RawFileError, match="do not start a new plot"):
        read_raw(path)
    print("bytes after the last plot are refused")


def test_missing_and_empty(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(empty)
    print("missing and empty files are refused")


def test_ascii_missing_points(rc_files, tmp_path):
    content = rc_files["ascii"].read_bytes()
    path = tmp_path / "missing_point.raw"
    path.write_bytes(content[:content.rindex(b"\n 40\t") + 1])
    with pytest.raises(RawFileError) as error:
        read_raw(path)
    print(error.value)
    assert ("expected 41 points of 4 variables (205 fields), found 200 fields"
            in str(error.value))
