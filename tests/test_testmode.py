# ------------------------------------------------------------------
# test_testmode.py   Tests of the testmode bench's preset and comparison
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from coeda import testmode
from coeda.testmode import BenchError

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = (CASES / "seq_flops.spice").read_text()


def ic_values(lines):
    """{node: multiple of vdd} from the .ic lines."""
    values = {}
    for line in lines:
        for part in line.split()[1:]:
            node, value = part.split("=")
            values[node] = {"0": 0, "{vdd}": 1}[value]
    return values


def test_segments_cover_every_code_once():
    codes = [code for _, first, last in testmode.segments() for code in range(first, last + 1)]
    assert codes == list(range(256))


def test_samples_fall_ten_ns_before_the_edge_that_ends_each_code():
    assert testmode.sample_times(0, 0, 1) == [(0, pytest.approx(7.99e-6)), (1, pytest.approx(8.99e-6))]
    assert testmode.sample_times(2, 128, 129) == [(128, pytest.approx(1.99e-6)), (129, pytest.approx(2.99e-6))]


def test_preset_sets_each_count_bit_and_the_synchronisers():
    values = ic_values(testmode.preset(NETLIST, 0b10100101))
    for bit in range(8):
        expected = (0b10100101 >> bit) & 1
        assert values[f"v(xdut.xseq.xcount_{bit}.a_1108_47#)"] == expected
        assert values[f"v(xdut.xseq.xcount_{bit}.a_1283_21#)"] == 1 - expected
    assert values["v(xdut.xseq.xdone.a_1108_47#)"] == 0           # DONE clear, behind its buffer
    assert values["v(xdut.xseq.xtest_sync_1.a_1108_47#)"] == 1    # test_sync_1 set
    assert values["v(xdut.xseq.xpd_sync_1.a_1032_413#)"] == 0     # pd_sync_1 clear
    assert not any("x_88_" in node for node in values)


def test_the_templates_own_cells_are_left_out(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("Title\n.include ../cells/coeda_analog.spice\nXDUT a b coeda_analog\n")
    text = testmode.deck(template, "h.spice", "n.spice", [])
    assert "../cells/coeda_analog.spice" not in text
    assert text.split("\n")[0] == "Title" and "XDUT a b coeda_analog" in text


def test_preset_fails_without_the_counter():
    netlist = "\n".join(line for line in NETLIST.split("\n") if "count_3" not in line)
    with pytest.raises(BenchError, match="count_3"):
        testmode.preset(netlist, 5)


def write_records(folder, levels, reference, stop_short=None):
    (folder / "sweep.csv").write_text("code,out_v\n" + "".join(f"{code},{value}\n" for code, value in enumerate(reference)))
    for index, first, last in testmode.segments():
        rows = [(0.0, reference[max(first - 1, 0)])]
        for code, time in testmode.sample_times(index, first, last):
            rows += [(time - 0.5e-6, levels[code]), (time + 5e-9, levels[code])]
        if index == stop_short:
            rows = rows[:-3]
        (folder / f"testmode_run{index}.txt").write_text("".join(f" {t:.12g} {v}\n" for t, v in rows))


def ideal():
    return [0.2 + code * testmode.LSB for code in range(256)]


def test_exact_levels_give_zero_error(tmp_path):
    write_records(tmp_path, ideal(), ideal())
    _, _, figures = testmode.compare(tmp_path)
    assert figures["code_err_lsb"] == pytest.approx(0, abs=1e-9)


def test_one_code_off_by_one_and_a_half_lsb_is_found(tmp_path):
    levels = ideal()
    levels[200] += 1.5 * testmode.LSB
    write_records(tmp_path, levels, ideal())
    _, _, figures = testmode.compare(tmp_path)
    assert figures["code_err_lsb"] == pytest.approx(1.5)
    assert figures["worst_code"] == 200


def test_a_transient_that_stops_early_fails(tmp_path):
    write_records(tmp_path, ideal(), ideal(), stop_short=3)
    with pytest.raises(BenchError, match="stops before"):
        testmode.compare(tmp_path)


def test_a_short_reference_fails(tmp_path):
    write_records(tmp_path, ideal(), ideal())
    text = (tmp_path / "sweep.csv").read_text().split("\n")
    (tmp_path / "sweep.csv").write_text("\n".join(text[:200]))
    with pytest.raises(BenchError, match="missing"):
        testmode.compare(tmp_path)


def test_a_preset_that_did_not_take_fails(tmp_path):
    levels = ideal()
    write_records(tmp_path, levels, ideal())
    path = tmp_path / "testmode_run2.txt"
    rows = path.read_text().split("\n")
    rows[0] = " 0 0.2"
    path.write_text("\n".join(rows))
    with pytest.raises(BenchError, match="preset did not take"):
        testmode.compare(tmp_path)
