# Mirror layout script

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "suil_mirror.py"
HEADER = "| Item | Layer | Width (um) or cuts | Current at ff_hot (mA) | Limit (mA) |"


def draw(script, folder, **values):
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech"
                                      / "klayout")
    command = ["klayout", "-zz"]
    for name, value in values.items():
        command += ["-rd", f"{name}={value}"]
    command += ["-r", str(script)]
    print("running", " ".join(command))
    return subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, check=False)


def read_table(path):
    lines = path.read_text().splitlines()
    assert lines[0] == HEADER
    rows = []
    for line in lines[2:]:
        item, layer, size, current, limit = [cell.strip() for cell in line.strip("|").split("|")]
        rows.append((item, layer, size, float(current), float(limit) if limit else None))
    return rows


def test_density_table_within_limits(tmp_path):
    result = draw(SCRIPT, tmp_path, output=tmp_path / "mirror.gds",
                  density=tmp_path / "density.md")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "mirror.gds").is_file()
    rows = read_table(tmp_path / "density.md")
    items = {row[0]: row for row in rows}

    # Check every limit and the replica's own path
    for item, _, _, current, limit in rows:
        assert limit is None or current <= limit, item
    strap = items["main replica, source strap to the vss pin"]
    assert strap[1] == "Metal3" and float(strap[2]) >= 1.0
    assert items["main replica, Via2 pair at the vbm column"][2] == "2 cuts"
    assert items["main replica, Via2 on the source strips"][2] == "4 cuts"
    drops = [row for row in rows if row[0].startswith("main replica, source drop")]
    assert len(drops) == 1 and drops[0][4] is None


def test_current_over_limit_refused(tmp_path):
    # Give the replica more current than its drain strip can carry
    text = SCRIPT.read_text()
    assert '"Mreplica": 0.2381' in text
    script = tmp_path / "suil_mirror.py"
    script.write_text(text.replace('"Mreplica": 0.2381', '"Mreplica": 0.9'))
    result = draw(script, tmp_path, output=tmp_path / "mirror.gds",
                  density=tmp_path / "density.md")
    assert result.returncode != 0
    assert "carry more than the kit's DC limit" in result.stderr
    assert "main replica, drain strip of the PCell" in result.stderr
    assert not (tmp_path / "mirror.gds").exists()
    over = [row for row in read_table(tmp_path / "density.md")
            if row[4] is not None and row[3] > row[4]]
    assert over
