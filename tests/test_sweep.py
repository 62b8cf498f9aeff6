# Code sweep table

import csv
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "sweep"


def load_sweep():
    spec = importlib.util.spec_from_file_location("doc_sweep", ROOT / "doc" / "sweep.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sweep = load_sweep()


def log_path(folder, corner):
    return folder / corner / "spec" / "twotone" / corner / "command.log"


def place_log(folder, corner, text):
    path = log_path(folder, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def place_models(folder):
    for corner in sweep.CORNERS:
        path = folder / corner / "spec" / "model" / corner / "model_sweep.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "model_sweep.json", path)


def case(name):
    return (CASES / name).read_text()


def test_finished_log_is_read(tmp_path):
    place_log(tmp_path, "tt", case("finished.log"))
    points = sweep.two_tone_points([tmp_path], "tt")
    print(f"finished log: {points}")
    assert points == {0: -3.5, 16: 5.0, 17: 6.0, 18: 5.5}


@pytest.mark.parametrize("name, message", [
    ("cut.log", "no final code, iip3_dbm, iip3_off_dbm, iip3_gain_db, cpu_seconds"),
    ("error.log", r"failed \(error: RuntimeError")], ids=["cut", "error"])
def test_unfinished_log_is_refused(tmp_path, name, message):
    path = place_log(tmp_path, "tt", case(name))
    with pytest.raises(sweep.SweepError, match=message) as error:
        sweep.two_tone_points([tmp_path], "tt")
    print(f"{name}: {error.value}")
    assert str(path) in str(error.value)


def test_error_after_figures_is_refused(tmp_path):
    # Every figure is in, but the run still ended on an error
    text = case("finished.log") + "error: OSError: [Errno 28] No space left on device\n"
    place_log(tmp_path, "tt", text)
    with pytest.raises(sweep.SweepError, match="No space left") as error:
        sweep.two_tone_points([tmp_path], "tt")
    print(f"error after the figures: {error.value}")


@pytest.mark.parametrize("figure", ["code", "iip3_dbm", "iip3_off_dbm"])
def test_each_final_figure_is_needed(tmp_path, figure):
    lines = [line for line in case("finished.log").splitlines()
             if not line.startswith(f"{figure} = ")]
    place_log(tmp_path, "tt", "\n".join(lines) + "\n")
    with pytest.raises(sweep.SweepError, match=f"no final {figure}") as error:
        sweep.two_tone_points([tmp_path], "tt")
    print(f"without {figure}: {error.value}")


def test_nan_figure_is_refused(tmp_path):
    text = case("finished.log").replace("iip3_dbm = 6\n", "iip3_dbm = nan\n")
    place_log(tmp_path, "tt", text)
    with pytest.raises(sweep.SweepError, match="no final iip3_dbm"):
        sweep.two_tone_points([tmp_path], "tt")
    print("a figure of nan does not count as printed")


def test_missing_log_is_refused(tmp_path):
    place_log(tmp_path / "earlier", "tt", case("finished.log"))
    with pytest.raises(sweep.SweepError, match="ss_cold: no two-tone log") as error:
        sweep.two_tone_points([tmp_path / "corners", tmp_path / "earlier"], "ss_cold")
    print(f"missing log: {error.value}")


def test_disagreeing_logs_are_refused(tmp_path):
    place_log(tmp_path / "corners", "tt", case("finished.log"))
    place_log(tmp_path / "earlier", "tt", case("conflict.log"))
    with pytest.raises(sweep.SweepError, match="code 16 reads 5.00 and 5.40 dBm") as error:
        sweep.two_tone_points([tmp_path / "corners", tmp_path / "earlier"], "tt")
    print(f"disagreeing logs: {error.value}")


def test_logs_merge(tmp_path):
    place_log(tmp_path / "corners", "tt", case("finished.log"))
    place_log(tmp_path / "earlier", "tt", case("earlier.log"))
    points = sweep.two_tone_points([tmp_path / "corners", tmp_path / "earlier"], "tt")
    print(f"merged: {points}")
    assert points == {0: -3.5, 15: 4.0, 16: 5.0, 17: 6.0, 18: 5.5}


def test_csv_rows(tmp_path):
    models, corners, earlier = tmp_path / "sweep", tmp_path / "corners", tmp_path / "earlier"
    place_models(models)
    for corner in sweep.CORNERS:
        place_log(corners, corner, case("finished.log"))
    place_log(earlier, "tt", case("earlier.log"))
    output = tmp_path / "datasheet" / "sweep.csv"
    sweep.write(models, [corners, earlier], output)

    # Check the table below its comment lines
    lines = [line for line in output.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.reader(lines))
    print(f"{len(rows) - 1} rows written")
    assert rows[0] == ["corner", "code", "model_iip3_dbm", "model_gain_db", "model_nf_db",
                       "twotone_iip3_dbm"]
    expected_tt = [["tt", "0", "-3.500", "18.000", "2.500", "-3.500"],
                   ["tt", "15", "4.000", "17.000", "2.600", "4.000"],
                   ["tt", "16", "5.000", "17.000", "2.600", "5.000"],
                   ["tt", "17", "6.000", "17.000", "2.600", "6.000"],
                   ["tt", "18", "5.500", "17.000", "2.600", "5.500"]]
    assert rows[1:6] == expected_tt
    assert len(rows) == 1 + 5 * len(sweep.CORNERS)
    for corner in sweep.CORNERS[1:]:
        codes = {row[1]: row[5] for row in rows[1:] if row[0] == corner}
        assert codes == {"0": "-3.500", "15": "", "16": "5.000", "17": "6.000", "18": "5.500"}


def run_script(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "sweep.py"), *map(str, arguments)],
                          capture_output=True, text=True, check=False)


@pytest.mark.parametrize("name", ["cut.log", "error.log"])
def test_script_refuses_unfinished_log(tmp_path, name):
    models, corners = tmp_path / "sweep", tmp_path / "corners"
    place_models(models)
    for corner in sweep.CORNERS:
        place_log(corners, corner, case("finished.log"))
    path = place_log(corners, "ss_hot", case(name))
    output = tmp_path / "datasheet" / "sweep.csv"

    result = run_script(models, output, corners)
    print(f"{name}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode == 1
    assert result.stderr.startswith("error: ")
    assert str(path) in result.stderr
    assert not output.exists()


def test_script_writes_table(tmp_path):
    models, corners = tmp_path / "sweep", tmp_path / "corners"
    place_models(models)
    for corner in sweep.CORNERS:
        place_log(corners, corner, case("finished.log"))
    output = tmp_path / "datasheet" / "sweep.csv"

    result = run_script(models, output, corners)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    assert output.is_file()
    assert f"({5 * len(sweep.CORNERS)} rows)" in result.stdout
