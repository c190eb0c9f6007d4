import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X") and "sg13_lv_nmos" in line:
            words = line.split()
            parameters = dict(word.split("=") for word in words if "=" in word)
            found[tuple(words[1:5])] = {key: parameters[key] for key in parameters}
    return found


def merged_case(pre_layout=1):
    return merge_fingers.merge((CASES / "fingers.spice").read_text(), pre_layout)


def test_fingers_of_one_device_become_one_instance():
    merged = devices(merged_case())
    left = merged[("outn", "inp", "tail", "vss")]
    assert float(left["w"]) == pytest.approx(6e-6)
    assert left["ng"] == "3"
    # the swapped finger's areas land on the right nets
    assert float(left["ad"]) == pytest.approx(0.38e-12 + 0.38e-12 + 0.57e-12)
    assert float(left["as"]) == pytest.approx(0.38e-12 + 0.38e-12 + 0.19e-12)
    assert float(left["pd"]) == pytest.approx(2.38e-6 + 2.38e-6 + 3.38e-6)
    assert float(left["ps"]) == pytest.approx(2.38e-6 + 2.38e-6 + 1.19e-6)


def test_other_devices_stay_apart():
    merged = devices(merged_case())
    assert len(merged) == 4
    assert merged[("outp", "inn", "tail", "vss")]["ng"] == "1"
    # another length is another device
    assert merged[("tail", "inn", "tail", "vss")]["l"] == "0.5u"


def test_device_on_one_net_keeps_its_junction():
    shorted = devices(merged_case())[("outp", "inp", "outp", "vss")]
    assert float(shorted["ad"]) + float(shorted["as"]) == pytest.approx(1.2e-12)
    assert float(shorted["pd"]) + float(shorted["ps"]) == pytest.approx(7e-6)


def test_wiring_and_resistors_pass_through():
    text = merged_case()
    assert "Cw0 outp outn 2.5e-15" in text
    assert "X6 vdd outp vss rsil l=77.5u w=1u" in text
    assert text.splitlines()[1].startswith(".subckt pair")


@pytest.mark.parametrize("pre_layout", [0, 1])
def test_pre_layout_is_set_on_every_device(pre_layout):
    merged = devices(merged_case(pre_layout))
    assert {device["pre_layout"] for device in merged.values()} == {str(pre_layout)}


def test_missing_junction_fails():
    text = ".subckt x a b c d\nX0 a b c d sg13_lv_nmos w=2u l=0.13u\n.ends x\n"
    with pytest.raises(merge_fingers.MergeError, match="no ad"):
        merge_fingers.merge(text, 1)


def test_truncated_netlist_fails(tmp_path):
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join((CASES / "fingers.spice").read_text().splitlines()[:4]))
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(cut),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "ends inside a subcircuit" in result.stderr
    assert not (tmp_path / "out.spice").exists()
