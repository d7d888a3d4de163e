# ------------------------------------------------------------------
# test_seq.py   Tests of the sequencer bench's log and netlist readers
# ------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from coeda import seq
from coeda.seq import BenchError

CASES = Path(__file__).resolve().parent / "cases"
SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
TWELVE = seq.DESIGNS[12]

specification = importlib.util.spec_from_file_location("start_code", SCRIPTS / "start_code.py")
start_code = importlib.util.module_from_spec(specification)
specification.loader.exec_module(start_code)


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


def test_twelve_bit_bench_log_gives_its_counts():
    assert seq.bench_figures(text("seq12_bench.log"), "seq12_bench.log") == (398349, 8)


def test_twelve_bit_misses_are_reported():
    lines = seq.reported(text("seq12_bench.log"), "bench_rtl")
    assert len(lines) == 8
    assert lines[0] == ("bench_rtl: miss: 177093.00 ns, test sequence from code 0 to 4095, test, "
                        "edge 8193, DONE 1 expected 0")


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


def test_script_keeps_the_eight_bit_top():
    script = seq.synthesis_script(seq.SYNTHESIS.read_text(), Path("/run/coeda_seq.v"))
    assert "set top      coeda_seq\n" in script


def test_script_takes_the_twelve_bit_top():
    script = seq.synthesis_script(seq.SYNTHESIS.read_text(), Path("/run/coeda12_seq.v"), TWELVE.module)
    assert "set top      coeda12_seq\n" in script
    assert "set netlist {/run/coeda12_seq.v}" in script
    assert "rtl/coeda12_seq.sv" in script


def test_script_without_its_top_line_fails():
    with pytest.raises(BenchError, match="set top on exactly one line"):
        seq.synthesis_script("set netlist build/seq/coeda_seq.v\n", Path("/run/coeda_seq.v"))


# ------------------------------------------------------------------
# Widths
# ------------------------------------------------------------------

def test_width_defaults_to_eight():
    assert seq.arguments([]).width == 8


def test_width_twelve_is_taken():
    assert seq.arguments(["--width", "12"]).width == 12


def test_other_widths_are_refused():
    with pytest.raises(SystemExit):
        seq.arguments(["--width", "10"])


def test_twelve_bit_design():
    assert TWELVE.module == "coeda12_seq"
    assert len(TWELVE.ports) == 33
    assert {"CODE11", "D11", "CODE0", "D0"} <= TWELVE.ports
    assert TWELVE.spice.parts[-2:] == ("seq12", "coeda12_seq.spice")
    assert [path.name for path in TWELVE.sources] == ["coeda_seq.sv", "coeda12_seq.sv"]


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


def test_twelve_bit_netlists_pass_across_the_core_instance():
    assert seq.compare_netlists(text("seq12_netlist.spice"), text("seq12_netlist.v"), "case", TWELVE) == 5


def test_a_missing_phase_flop_fails():
    spice = "\n".join(line for line in text("seq12_netlist.spice").split("\n") if not line.startswith("Xcount_0"))
    with pytest.raises(BenchError, match="dfrtp 1 against 2.*make seq12"):
        seq.compare_netlists(spice, text("seq12_netlist.v"), "case", TWELVE)


def test_the_eight_bit_block_is_not_the_twelve_bit_one():
    with pytest.raises(BenchError, match="no subcircuit coeda12_seq"):
        seq.compare_netlists(text("seq_netlist.spice"), text("seq_netlist.v"), "case", TWELVE)


def test_eight_bit_ports_fail_the_twelve_bit_block():
    spice = text("seq_netlist.spice").replace(".subckt coeda_seq", ".subckt coeda12_seq")
    with pytest.raises(BenchError, match="ports"):
        seq.compare_netlists(spice, text("seq_netlist.v"), "case", TWELVE)


# ------------------------------------------------------------------
# Start code of the 12-bit cosim
# ------------------------------------------------------------------

def routed(bits=13, shared=None):
    """A routed 12-bit netlist cut down to its counter flops, their drivers and the test
    synchroniser, and a buffer on the D net of bit shared if it is given."""
    lines = ["module coeda12_seq (CLK, D);", " input CLK;", " output [11:0] D;"]
    for bit in range(bits):
        lines += [f" sky130_fd_sc_hd__nor2b_1 _{bit:03}_ (.A(\\core.count[{bit}] ),",
                  f"    .Y(_d{bit}_));",
                  f" sky130_fd_sc_hd__dfrtp_1 \\core.count[{bit}]$_DFFE_PN0P_  (.D(_d{bit}_),",
                  f"    .Q(\\core.count[{bit}] ),",
                  "    .RESET_B(test_clear_n),",
                  "    .CLK(clknet_2_0__leaf_core.gated_clock));"]
    if shared is not None:
        lines += [f" sky130_fd_sc_hd__buf_2 _999_ (.A(_d{shared}_),", "    .X(net99));"]
    lines += [" sky130_fd_sc_hd__dfrtp_1 \\core.test_sync[1]$_DFF_PN0_  (.D(\\core.test_sync[0] ),",
              "    .Q(\\core.test_sync[1] ),", "    .RESET_B(test_clear_n),", "    .CLK(CLK));", "endmodule", ""]
    return "\n".join(lines)


def test_start_code_forces_code_above_the_phase_bit():
    flops, phase_bits, synchronised = start_code.counter(routed())
    assert phase_bits == 1
    assert sorted(flops) == list(range(13))
    tasks = start_code.include(Path("routed.v"), Path("start.vh"), flops, phase_bits, synchronised)
    assert "force sequencer.\\core.count[0]$_DFFE_PN0P_ .D = 1'b0;" in tasks
    assert ("if (start_code[11]) force sequencer.\\core.count[12]$_DFFE_PN0P_ .D = 1'b1; "
            "else force sequencer.\\core.count[12]$_DFFE_PN0P_ .D = 1'b0;") in tasks
    assert "assign test_synchronised = sequencer.\\core.test_sync[1]$_DFF_PN0_ .Q;" in tasks
    assert tasks.count("release ") == 13


def test_start_code_refuses_a_shared_d_net():
    with pytest.raises(start_code.NetlistError, match="_d5_ .* 2 loads"):
        start_code.counter(routed(shared=5))


def test_start_code_refuses_a_missing_counter_flop():
    with pytest.raises(start_code.NetlistError, match="12-bit counter"):
        start_code.counter(routed(bits=11))
