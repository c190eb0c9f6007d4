import subprocess
import sys

import pytest

from cases import wiring_cell
from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import wiring  # noqa: E402

CURRENTS = {"vdd_ma": 0.5, "out_ma": 0.5}


@pytest.fixture
def case(tmp_path):
    schematic = tmp_path / "wiring_case.spice"
    schematic.write_text(wiring_cell.SCHEMATIC)

    def make(currents=CURRENTS, **drawing):
        gds = wiring_cell.draw(tmp_path / "case.gds", **drawing)
        return gds, wiring_cell.currents(tmp_path / "currents.txt", currents), schematic

    return make


def test_arrays_at_both_heads_pass(case):
    failures, summary = wiring.run(*case())
    assert failures == []
    # 700 ohm with two four-cut via1 arrays and their pads: 4.5 ohm of cuts and a little metal
    row = next(line for line in summary if line.startswith("rsil"))
    assert "700 ohm" in row
    ohms = float(row.split(": ")[1].split(" ohm")[0])
    assert 4.5 < ohms < 5.5


def test_single_cut_terminal_fails(case):
    failures, _ = wiring.run(*case(head_cuts=(2, 1)))
    assert any(line.startswith("rsil 700 ohm") for line in failures)
    assert any("1 Via1 cut(s)" in line and "2 needed" in line for line in failures)


def test_single_cut_at_the_other_head_fails_too(case):
    failures, _ = wiring.run(*case(head_cuts=(1, 2)))
    assert any(line.startswith("rsil 700 ohm") for line in failures)


def test_narrow_strap_fails_at_its_current(case):
    failures, _ = wiring.run(*case(currents={"vdd_ma": 0.8, "out_ma": 0.8}, strap_width=0.3))
    assert any("Metal2 0.300 um wide" in line and "0.400 um needed" in line for line in failures)
    assert not any("cut(s)" in line for line in failures)


def test_head_contacts_held_to_the_current(case):
    # the head's contact bar stands for three contacts, 0.9 mA
    failures, _ = wiring.run(*case(currents={"vdd_ma": 1.0, "out_ma": 1.2}, head_cuts=(4, 4), strap_width=0.8))
    assert any(line.startswith("rsil at") and "3 contact(s)" in line and "4 needed for 1 mA" in line for line in failures)
    assert not wiring.run(*case(currents={"vdd_ma": 0.9, "out_ma": 1.2}, head_cuts=(4, 4), strap_width=0.8))[0]


def test_unlabelled_net_with_a_figure_fails(case):
    failures, _ = wiring.run(*case(labels=("vdd", None)))
    assert any("port out has no label" in line for line in failures)
    assert any(line.startswith("out:") and "no label" in line for line in failures)


def test_missing_gds_fails(case, tmp_path):
    _, currents, schematic = case()
    with pytest.raises(wiring.WiringError):
        wiring.run(tmp_path / "absent.gds", currents, schematic)


def test_garbled_gds_fails(case, tmp_path):
    gds, currents, schematic = case()
    gds.write_bytes(gds.read_bytes()[:100])
    with pytest.raises(wiring.WiringError):
        wiring.run(gds, currents, schematic)


def test_currents_from_another_corner_fail(case):
    gds, currents, schematic = case()
    wiring_cell.currents(currents, CURRENTS, corner="tt")
    with pytest.raises(wiring.WiringError, match="ff_cold"):
        wiring.run(gds, currents, schematic)


def test_garbled_currents_fail(case):
    gds, currents, schematic = case()
    currents.write_text("currents ff_cold: vdd_ma=0.5, out_ma=lots\n")
    with pytest.raises(wiring.WiringError):
        wiring.run(gds, currents, schematic)


def test_command_exits_non_zero_on_a_failure(case):
    gds, currents, schematic = case(head_cuts=(2, 1))
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "wiring.py"), str(gds), str(currents), str(schematic)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "fail: rsil 700 ohm" in done.stdout


def cut_array(size, pitch, rows, columns, origin=(0.0, 0.0)):
    import klayout.db as db

    region = db.Region()
    for row in range(rows):
        for column in range(columns):
            x, y = origin[0] + column * pitch, origin[1] + row * pitch
            region.insert(db.Box(*(int(round(value * 1000)) for value in (x, y, x + size, y + size))))
    return region


@pytest.mark.parametrize("level, size, space", [("Via1", 0.19, 0.22), ("TopVia1", 0.42, 0.42), ("Cont", 0.16, 0.18)])
def test_an_array_at_its_level_spacing_is_one_cluster(level, size, space):
    found = wiring.clusters(cut_array(size, size + space, 3, 4), level, 0.001)
    assert [count for _, count in found] == [12]


def test_arrays_apart_are_two_clusters():
    cuts = cut_array(0.19, 0.41, 2, 2) + cut_array(0.19, 0.41, 2, 2, origin=(2.0, 0.0))
    assert sorted(count for _, count in wiring.clusters(cuts, "Via1", 0.001)) == [4, 4]


def test_a_contact_bar_counts_as_the_contacts_it_replaces():
    import klayout.db as db

    bar = db.Region(db.Box(70, -280, 930, -120))
    assert [count for _, count in wiring.clusters(bar, "Cont", 0.001)] == [3]
