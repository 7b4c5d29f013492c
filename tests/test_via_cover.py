import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "layout_tv1_outside.patch"


def klayout(*args, cwd):
    env = dict(os.environ)
    env.setdefault("KLAYOUT_PATH", os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout"))
    return subprocess.run(["klayout", "-zz", *args], cwd=cwd, env=env, capture_output=True, text=True, timeout=600)


def test_via_cover_catches_a_cut_half_outside_its_metal(tmp_path):
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0]
    (tmp_path / "layout").mkdir()
    for name in ("nsq_core.py", "via_cover.py"):
        shutil.copy(ROOT / "layout" / name, tmp_path / "layout" / name)
    applied = subprocess.run(["patch", "-p1", "--forward", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    drawn = klayout("-r", "layout/nsq_core.py", cwd=tmp_path)
    gds = tmp_path / "build" / "layout" / "nsq_core.gds"
    assert drawn.returncode == 0 and gds.is_file(), drawn.stdout + drawn.stderr

    checked = klayout("-rd", f"gds={gds}", "-r", "layout/via_cover.py", cwd=tmp_path)
    misses = [line for line in checked.stdout.splitlines() if "not wholly inside" in line]
    assert checked.returncode == 1, checked.stdout + checked.stderr
    assert misses == ["via_cover: TopVia1 not wholly inside TopMetal1 at (25.205, 147.700)"], checked.stdout


def test_via_cover_fails_without_a_layout(tmp_path):
    checked = klayout("-rd", f"gds={tmp_path / 'none.gds'}", "-r", str(ROOT / "layout" / "via_cover.py"), cwd=tmp_path)
    assert checked.returncode == 2, checked.stdout + checked.stderr
