# ------------------------------------------------------------------
# test_testmode.py   Tests of the testmode bench's preset and comparison
# ------------------------------------------------------------------

import math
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


def test_the_long_run_reads_every_code_and_the_segments_the_carries():
    assert [code for code, _ in testmode.sample_times(testmode.LONG_RUN)] == list(range(256))
    read = {code for run in testmode.SEGMENTS for code, _ in testmode.sample_times(run)}
    assert {0, 1, 63, 64, 127, 128, 191, 192, 255} <= read
    for run in testmode.SEGMENTS:
        assert run.preset is None or run.preset == run.first - 1


def test_samples_fall_ten_ns_before_the_edge_that_ends_each_code():
    start = testmode.Run("start", None, None, 0, 1)
    later = testmode.Run("later", None, 127, 128, 129)
    assert testmode.sample_times(start) == [(0, pytest.approx(7.99e-6)), (1, pytest.approx(8.99e-6))]
    assert testmode.sample_times(later) == [(128, pytest.approx(1.99e-6)), (129, pytest.approx(2.99e-6))]


def test_runs_that_reach_code_255_hold_two_periods_past_its_end():
    end = testmode.SEGMENTS[-1]
    assert (end.preset, end.first, end.last) == (252, 253, 255)
    assert testmode.hold_times(end) == [pytest.approx(4.99e-6), pytest.approx(5.99e-6)]
    assert testmode.hold_times(testmode.LONG_RUN) == [pytest.approx(263.99e-6), pytest.approx(264.99e-6)]
    assert testmode.hold_times(testmode.SEGMENTS[2]) == []
    assert testmode.stop_time(end) == pytest.approx(6.01e-6)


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


def write_records(folder, levels, reference, stop_short=None, done_shift=0.0, after_end=None):
    """Records of every run: ATEST at levels while a code is presented, and DONE rising
    done_shift after the edge that ends code 255 in the runs that reach it."""
    (folder / "sweep.csv").write_text("code,out_v\n" + "".join(f"{code},{value}\n" for code, value in enumerate(reference)))
    for run in [testmode.LONG_RUN, *testmode.SEGMENTS]:
        samples = testmode.sample_times(run)
        rise = samples[-1][1] + 10e-9 + done_shift if run.last == 255 else math.inf
        first = reference[run.preset] if run.preset is not None else reference[0]
        rows = [(0.0, first)]
        for code, time in samples:
            rows += [(time - 0.5e-6, levels[code]), (time + 5e-9, levels[code])]
        for time in testmode.hold_times(run):
            level = after_end if after_end is not None else levels[255]
            rows += [(time - 0.5e-6, level), (time + 5e-9, level)]
        if run.name == stop_short:
            rows = rows[:-3]
        lines = []
        for time, level in sorted(rows):
            done = 1.8 if time >= rise else 0.0
            lines.append(f" {time:.12g} {level} {time:.12g} {done}\n")
        (folder / f"{run.name}.txt").write_text("".join(lines))


def ideal():
    return [0.2 + code * testmode.LSB for code in range(256)]


def test_exact_levels_give_zero_error(tmp_path):
    write_records(tmp_path, ideal(), ideal())
    levels, _, figures = testmode.compare(tmp_path, 1.8)
    assert figures["code_err_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["end_hold_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["done_errors"] == 0
    assert levels[200] == pytest.approx(ideal()[200])


def test_one_code_off_by_one_and_a_half_lsb_is_found(tmp_path):
    levels = ideal()
    levels[200] += 1.5 * testmode.LSB
    write_records(tmp_path, levels, ideal())
    _, _, figures = testmode.compare(tmp_path, 1.8)
    assert figures["code_err_lsb"] == pytest.approx(1.5)
    assert figures["worst_code"] == 200


def test_the_worst_code_is_taken_from_either_kind_of_run(tmp_path):
    levels = ideal()
    levels[128] -= 0.7 * testmode.LSB
    levels[40] += 0.4 * testmode.LSB
    write_records(tmp_path, levels, ideal())
    _, _, figures = testmode.compare(tmp_path, 1.8)
    assert (figures["code_err_lsb"], figures["worst_code"]) == (pytest.approx(0.7), 128)

    levels = ideal()
    levels[128] -= 0.4 * testmode.LSB
    levels[40] += 0.7 * testmode.LSB
    write_records(tmp_path, levels, ideal())
    _, _, figures = testmode.compare(tmp_path, 1.8)
    assert (figures["code_err_lsb"], figures["worst_code"]) == (pytest.approx(0.7), 40)


def test_a_counter_that_wraps_after_code_255_is_seen_at_the_test_pin(tmp_path):
    write_records(tmp_path, ideal(), ideal(), after_end=0.2)
    _, _, figures = testmode.compare(tmp_path, 1.8)
    assert figures["end_hold_lsb"] == pytest.approx(255)
    assert figures["code_err_lsb"] == pytest.approx(0, abs=1e-9)


def test_done_one_period_early_is_counted(tmp_path):
    write_records(tmp_path, ideal(), ideal(), done_shift=-1e-6)
    _, _, figures = testmode.compare(tmp_path, 1.8)
    assert figures["done_errors"] == 2          # code 255 in the long run and the end segment


def test_done_that_never_rises_is_counted_at_each_hold_sample(tmp_path):
    write_records(tmp_path, ideal(), ideal(), done_shift=math.inf)
    _, _, figures = testmode.compare(tmp_path, 1.8)
    assert figures["done_errors"] == 4


def test_a_transient_that_stops_early_fails(tmp_path):
    write_records(tmp_path, ideal(), ideal(), stop_short="testmode_carry128")
    with pytest.raises(BenchError, match="stops before"):
        testmode.compare(tmp_path, 1.8)


def test_a_short_reference_fails(tmp_path):
    write_records(tmp_path, ideal(), ideal())
    text = (tmp_path / "sweep.csv").read_text().split("\n")
    (tmp_path / "sweep.csv").write_text("\n".join(text[:200]))
    with pytest.raises(BenchError, match="missing"):
        testmode.compare(tmp_path, 1.8)


def test_a_preset_that_did_not_take_fails(tmp_path):
    write_records(tmp_path, ideal(), ideal())
    path = tmp_path / "testmode_carry192.txt"
    rows = path.read_text().split("\n")
    rows[0] = " 0 0.2 0 0"
    path.write_text("\n".join(rows))
    with pytest.raises(BenchError, match="preset did not take"):
        testmode.compare(tmp_path, 1.8)


def test_a_gate_level_netlist_of_another_routed_block_fails(tmp_path, monkeypatch):
    spice = CASES / "seq_netlist.spice"
    verilog = tmp_path / "coeda_seq.v"
    monkeypatch.setattr(testmode, "ROUTED_VERILOG", verilog)
    cells = [line.split()[-1] for line in spice.read_text().replace("\n+", " ").split("\n") if line[:1] == "X"]
    instances = "".join(f"  {cell} u{index} (.A(a));\n" for index, cell in enumerate(cells))
    verilog.write_text(f"module coeda_seq();\n{instances}endmodule\n")
    assert testmode.routed_verilog(spice) == verilog

    verilog.write_text(f"module coeda_seq();\n{instances.replace('clkbuf_4', 'clkbuf_2')}endmodule\n")
    with pytest.raises(BenchError, match="not the routed block"):
        testmode.routed_verilog(spice)
    verilog.unlink()
    with pytest.raises(BenchError, match="make seq"):
        testmode.routed_verilog(spice)
