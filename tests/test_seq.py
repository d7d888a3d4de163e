# ------------------------------------------------------------------
# test_seq.py   Tests of the sequencer bench's log and netlist readers
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from coeda import seq
from coeda.seq import BenchError

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------

def test_bench_log_gives_its_counts():
    assert seq.bench_figures(text("seq_bench.log"), "seq_bench.log") == (4128, 3)


def test_reset_log_gives_its_counts():
    assert seq.reset_figures(text("seq_reset.log"), "seq_reset.log") == (32, 2)


def test_truncated_bench_log_fails():
    with pytest.raises(BenchError, match="checks = N"):
        seq.bench_figures(text("seq_bench_truncated.log"), "seq_bench_truncated.log")


def test_truncated_reset_log_fails():
    with pytest.raises(BenchError, match="reset_x = N"):
        seq.reset_figures(text("seq_reset_truncated.log"), "seq_reset_truncated.log")


def test_garbled_count_fails():
    with pytest.raises(BenchError, match="not a count"):
        seq.bench_figures(text("seq_bench_garbled.log"), "seq_bench_garbled.log")


def test_bench_without_checks_fails():
    with pytest.raises(BenchError, match="no checks"):
        seq.bench_figures(text("seq_bench_no_checks.log"), "seq_bench_no_checks.log")


def test_repeated_count_fails():
    log = text("seq_bench.log") + "failures = 0\n"
    with pytest.raises(BenchError, match="found 2"):
        seq.bench_figures(log, "repeated")


def test_miss_lines_are_not_counts():
    assert seq.count("miss: edge 2, failures 7\nfailures = 0\n", "failures", "log") == 0


def test_reported_lines_name_their_run():
    lines = seq.reported(text("seq_reset.log"), "reset_rtl")
    assert lines == ["reset_rtl: unknown: 53.0 ns, PD 0 TEST 1 clock running, DONE",
                     "reset_rtl: unknown: 53.0 ns, PD 1 TEST 1 clock stopped, DONE"]


# ------------------------------------------------------------------
# Synthesis script
# ------------------------------------------------------------------

def test_script_writes_into_the_run_folder():
    script = seq.synthesis_script(seq.SYNTHESIS.read_text(), Path("/run/coeda_seq.v"))
    assert "set netlist {/run/coeda_seq.v}" in script
    assert "build/seq" not in script
    assert "read_slang rtl/coeda_seq.sv" in script


def test_script_without_its_netlist_line_fails():
    with pytest.raises(BenchError, match="exactly one line"):
        seq.synthesis_script("yosys -import\nwrite_verilog out.v\n", Path("/run/coeda_seq.v"))


# ------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------

def test_storage_families_ignore_drive_and_delay_cells():
    cells = ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dlclkp_1",
             "sky130_fd_sc_hd__dlygate4sd3_1", "sky130_fd_sc_hd__dlymetal6s2s_1", "sky130_fd_sc_hd__clkbuf_4",
             "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__edfxtp_1"]
    assert seq.storage(cells) == {"dfrtp": 2, "dlclkp": 1, "sdfxtp": 1, "edfxtp": 1}


def test_matching_netlists_pass():
    assert seq.compare_netlists(text("seq_netlist.spice"), text("seq_netlist.v"), "case") == 5


def test_a_missing_flop_fails():
    spice = "\n".join(line for line in text("seq_netlist.spice").split("\n") if not line.startswith("Xpd_sync_0"))
    with pytest.raises(BenchError, match="dfstp 0 against 1"):
        seq.compare_netlists(spice, text("seq_netlist.v"), "case")


def test_an_extra_latch_fails():
    spice = text("seq_netlist.spice").replace(
        ".ends", "Xlatch_1 CODE1 PD RST_N VSS VSS VDD VDD code_latch_1 sky130_fd_sc_hd__dlrtp_1\n.ends")
    with pytest.raises(BenchError, match="dlrtp 2 against 1"):
        seq.compare_netlists(spice, text("seq_netlist.v"), "case")


def test_a_missing_port_fails():
    spice = text("seq_netlist.spice").replace(" DONE\n", "\n", 1)
    with pytest.raises(BenchError, match="ports"):
        seq.compare_netlists(spice, text("seq_netlist.v"), "case")


def test_a_netlist_without_the_block_fails():
    with pytest.raises(BenchError, match="no subcircuit"):
        seq.compare_netlists(text("seq_netlist.spice").replace("coeda_seq", "other"), text("seq_netlist.v"), "case")
