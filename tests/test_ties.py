import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cases import ties_cell
from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "layout"))
import ties  # noqa: E402

# a tie bar 0.6 um tall along the bottom, and a finger 1 um wide starting 0.3 um above it
TIE = (0, 0, 10, 0.6)


def finger(top):
    return (2, 0.9, 3, top)


def test_finger_within_reach_passes(tmp_path):
    gds = ties_cell.draw(tmp_path / "near.gds", [finger(20.5)], [TIE])
    assert ties.far_parts(gds) == (1, 1, [])


def test_end_of_a_long_finger_fails(tmp_path):
    # the finger's foot is 0.3 um from the tie, so the kit's deck passes it; its top 0.3 um is out
    gds = ties_cell.draw(tmp_path / "long.gds", [finger(20.9)], [TIE])
    shapes, count, parts = ties.far_parts(gds)
    assert (shapes, count, len(parts)) == (1, 1, 1)
    x, y, width, height = parts[0]
    assert width == pytest.approx(1.0)
    assert 0.3 <= height < 0.33
    assert y == pytest.approx(20.9 - height / 2)


def test_reach_is_a_circle(tmp_path):
    # a square's corner 13 um along and up from the tie's corner is 18.4 um away; 15 and 15 is 21.2
    near = ties_cell.draw(tmp_path / "diagonal_near.gds", [(23, 13.6, 24, 14.6)], [TIE])
    far = ties_cell.draw(tmp_path / "diagonal_far.gds", [(25, 15.6, 26, 16.6)], [TIE])
    assert ties.far_parts(near)[2] == []
    assert len(ties.far_parts(far)[2]) == 1


def test_nactiv_in_nwell_is_not_checked(tmp_path):
    gds = ties_cell.draw(tmp_path / "well.gds", [finger(20.9), (5, 0.9, 6, 3)], [TIE], [(1, 0.8, 4, 22)])
    assert ties.far_parts(gds) == (1, 1, [])


def test_tie_in_nwell_does_not_count(tmp_path):
    gds = ties_cell.draw(tmp_path / "tie_in_well.gds", [finger(5)], [TIE], [(-0.5, -0.5, 10.5, 0.7)])
    shapes, count, parts = ties.far_parts(gds)
    assert (shapes, count) == (1, 0)
    assert len(parts) == 1


def test_tie_without_a_contact_does_not_count(tmp_path):
    gds = ties_cell.draw(tmp_path / "bare_tie.gds", [finger(5)], [TIE], contacts=False)
    shapes, count, parts = ties.far_parts(gds)
    assert (shapes, count) == (1, 0)
    assert len(parts) == 1


def test_no_nactiv_fails(tmp_path):
    gds = ties_cell.draw(tmp_path / "empty.gds", [], [TIE])
    with pytest.raises(ties.TiesError, match="no N\\+ active"):
        ties.far_parts(gds)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ties.TiesError, match="no layout"):
        ties.far_parts(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    gds = ties_cell.draw(tmp_path / "garbled.gds", [finger(5)], [TIE])
    gds.write_bytes(gds.read_bytes()[:60])
    with pytest.raises(ties.TiesError, match="can't be read"):
        ties.far_parts(gds)


def test_command_exits_with_the_parts(tmp_path):
    gds = ties_cell.draw(tmp_path / "long.gds", [finger(20.9)], [TIE])
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "ties.py"), str(gds)], capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout.startswith("fail: N+ active at (2.50, ")
    assert done.stdout.splitlines()[-1] == "ties: 1 N+ active shapes against 1 tie shapes, 1 parts farther than 20 um"
    missing = subprocess.run([sys.executable, str(ROOT / "layout" / "ties.py"), str(tmp_path / "absent.gds")],
                             capture_output=True, text=True)
    assert missing.returncode == 2


def test_la_core_without_its_tail_tie_fails(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    subprocess.run(["patch", "-p1", "-i", str(CASES / "no_tail_tie.patch")], cwd=tmp_path, check=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    subprocess.run(["klayout", "-zz", "-r", "layout/la_core.py"], cwd=tmp_path, check=True,
                   env={**os.environ, "KLAYOUT_PATH": str(kit)})
    shapes, count, parts = ties.far_parts(tmp_path / "build" / "layout" / "la_core.gds")
    assert shapes == 30
    assert parts
    # the top of the lower tail row, or the foot of the upper one
    assert all(20.5 < y - height / 2 and y + height / 2 < 24.0 for _, y, _, height in parts)
