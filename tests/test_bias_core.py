# ------------------------------------------------------------------
# test_bias_core.py   Start-up benches' copy of the bias core
# ------------------------------------------------------------------

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

CORE = {"XMN1", "XMN2A", "XMN2B", "XMN2C", "XMN2D", "XMP3", "XMP4", "XR1"}


def devices(path, subckt):
    found = {}
    inside = False
    for line in (ROOT / path).read_text().split("\n"):
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            model = next(word for word in words if word.startswith("sky130_fd_pr__"))
            place = words.index(model)
            found[words[0].upper()] = {"nodes": words[1:place], "model": model,
                                        "size": dict(word.split("=", 1) for word in words[place + 1:])}
    return found


CELL = devices("cells/coeda_bias.spice", "coeda_bias")


@pytest.mark.parametrize("bench", ["benches/startup.sp", "benches/bias.sp"])
def test_bench_core_holds_the_cells_core_devices(bench):
    copy = devices(bench, "bias_core")
    assert set(copy) == CORE
    for name in CORE:
        assert copy[name] == CELL[name], name


def test_core_is_every_cell_device_on_the_core_nets_alone():
    nets = {"vgn", "vgp", "nr", "VDD", "VSS"}
    assert {name for name, device in CELL.items() if set(device["nodes"]) <= nets} == CORE
