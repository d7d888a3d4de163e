# ------------------------------------------------------------------
# test_join_fingers.py   Tests of the extraction's finger joining
# ------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("join_fingers", ROOT / "scripts" / "join_fingers.py")
join_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(join_fingers)


def devices(text):
    """{(model, gate): {parameter: value}} of the joined transistors, with their nets."""
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].startswith("XM"):
            values = {key: float(value) for key, value in (word.split("=") for word in words[6:])}
            found[(words[5], words[2])] = values | {"nets": (words[1], words[3])}
    return found


def joined():
    return join_fingers.join((CASES / "ladder_fingers.spice").read_text())


def test_fingers_in_parallel_become_one_device_each():
    found = devices(joined())
    assert len(found) == 3
    pmos = found[("sky130_fd_pr__pfet_01v8_lvt", "G7")]
    assert pmos["w"] == pytest.approx(80)
    assert pmos["nf"] == 4
    assert pmos["l"] == pytest.approx(0.35)


def test_junction_areas_are_summed_by_net():
    pmos = devices(joined())[("sky130_fd_pr__pfet_01v8_lvt", "G7")]
    on = dict(zip(pmos["nets"], [(pmos["ad"], pmos["pd"]), (pmos["as"], pmos["ps"])]))
    assert on["b7"][0] == pytest.approx(2.9 * 4)
    assert on["VREFH"][0] == pytest.approx(2.9 + 3.1 + 2.9 + 1450)
    assert on["VREFH"][1] == pytest.approx(20.29 + 21.29 + 20.29 + 10145)
    nmos = devices(joined())[("sky130_fd_pr__nfet_01v8", "G7")]
    on = dict(zip(nmos["nets"], [nmos["ad"], nmos["as"]]))
    assert on["b7"] == pytest.approx(1.65 + 1.65)
    assert on["VREFL"] == pytest.approx(1.65 + 3.1)


def test_other_lines_are_kept():
    text = joined()
    assert "X7 l0 b7 VSS sky130_fd_pr__res_high_po_5p73 l=240" in text
    assert "Cw0 b7 VSS 1.5e-15" in text
    assert text.rstrip().endswith(".ends coeda_ladder")
    assert not any(line.startswith(("X0 ", "X4 ", "X6 ")) for line in text.split("\n"))


def test_an_unknown_transistor_parameter_fails():
    text = (CASES / "ladder_fingers.spice").read_text().replace("w=10 l=0.15\nX5", "w=10 l=0.15 mult=2\nX5")
    with pytest.raises(ValueError, match="unexpected transistor parameters"):
        join_fingers.join(text)
