# ------------------------------------------------------------------
# test_input_switch.py   Stability bench's copy of the input switch
# ------------------------------------------------------------------

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def devices(path):
    found = {}
    for line in (ROOT / path).read_text().split("\n"):
        words = line.split("$")[0].split()
        if words and words[0][0] in "xX" and "fet" in line:
            sizes = dict(word.split("=", 1) for word in words[6:])
            found[words[0].upper()] = {"nodes": words[1:5], "model": words[5],
                                        "size": (sizes["W"], sizes["L"], sizes["nf"])}
    return found


CELL = devices("cells/coeda_opamp.spice")
BENCH = devices("benches/stability.sp")


@pytest.mark.parametrize("cell, bench", [("XMIS", "XSWN"), ("XMISP", "XSWP")])
def test_bench_copy_has_the_cells_devices(cell, bench):
    assert BENCH[bench]["model"] == CELL[cell]["model"]
    assert BENCH[bench]["size"] == CELL[cell]["size"]


def test_switch_is_a_transmission_gate_between_the_input_and_the_pair():
    nmos, pmos = CELL["XMIS"]["nodes"], CELL["XMISP"]["nodes"]
    assert {nmos[0], nmos[2]} == {pmos[0], pmos[2]} == {"INP", "INPI"}
    assert (nmos[1], pmos[1]) == ("INSEL", "INHOLD")
    assert (nmos[3], pmos[3]) == ("VSS", "VDD")


def test_bench_copy_is_biased_as_when_the_input_is_selected():
    nmos, pmos = BENCH["XSWN"]["nodes"], BENCH["XSWP"]["nodes"]
    assert (nmos[1], nmos[3]) == ("vdd", "0")
    assert (pmos[1], pmos[3]) == ("0", "vdd")
