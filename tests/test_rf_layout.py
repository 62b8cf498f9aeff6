# RF core layout script

from pathlib import Path

import pytest
from test_mirror_layout import SCRIPT as MIRROR_SCRIPT
from test_mirror_layout import draw

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "suil_rf.py"
HEADER = "| Item | Layer | Width or cuts | Current at ff_hot (mA) | Limit (mA) |"


def read_table(path):
    lines = path.read_text().splitlines()
    assert lines[0] == HEADER
    rows = {}
    for line in lines[2:]:
        item, layer, size, current, limit = [cell.strip() for cell in line.strip("|").split("|")]
        rows[item] = (layer, size, float(current), float(limit))
    return rows


def test_density_table_within_limits(tmp_path):
    result = draw(SCRIPT, tmp_path, output=tmp_path / "rf.gds", density=tmp_path / "density.md")
    assert result.returncode == 0, result.stderr
    rows = read_table(tmp_path / "density.md")
    for item, (_, _, current, limit) in rows.items():
        assert current <= limit, item

    # Check the straps against the currents written in the script
    total = 5.75 + 0.21
    strips = rows["M1 drain strip leaving its unit"]
    assert strips[2] == round(2 * 5.75 / 48, 3) and strips[1] == "0.20 um"
    assert rows["M2 drain strip, along its length"][0] == "Metal1"
    for item in ("s plate, to its port at the middle of M1", "d strap, to its port at the middle",
                 "x strap, from the input row to the cascode row"):
        assert 0.3 * total < rows[item][2] <= total, item


def test_current_over_limit_refused(tmp_path):
    # Give M1 four times its current, so its drain strips exceed their Metal2
    text = SCRIPT.read_text()
    assert 'CURRENT_MA = {"M1": 5.75, "MA": 0.21}' in text
    script = tmp_path / "suil_rf.py"
    script.write_text(text.replace('CURRENT_MA = {"M1": 5.75,', 'CURRENT_MA = {"M1": 23.0,'))
    output = tmp_path / "rf.gds"
    result = draw(script, tmp_path, output=output, density=tmp_path / "density.md")
    assert result.returncode != 0
    assert "over the kit's DC limit" in result.stderr
    assert "M1 drain strip leaving its unit" in result.stderr
    assert not output.exists()


# Each script names the density table in its own words, and both refuse a path without .md
@pytest.mark.parametrize("script, message", [(SCRIPT, "density "),
                                             (MIRROR_SCRIPT, "density must end in .md")])
def test_wrong_density_path_keeps_the_layout(tmp_path, script, message):
    output = tmp_path / "layout.gds"
    output.write_bytes(b"earlier layout")
    result = draw(script, tmp_path, output=output, density=tmp_path / "density.txt")
    assert result.returncode != 0
    assert message in result.stderr and "must end in .md" in result.stderr
    assert output.read_bytes() == b"earlier layout"
    assert not (tmp_path / "density.txt").exists()
