# ---------------------------------------------------------------------------
# test_reset.py : Icarus reset test and its log reader
# ---------------------------------------------------------------------------
import pytest

from tercel import reset
from tercel.reset import ResetError, parse_log, unknown_outputs

CLEAN_LOG = "\n".join([f"unknown {port} 0" for port in reset.PORTS] + ["reset test done",
                      "tb/reset_tb.sv:77: $finish called at 138200 (1ps)"])

# tercel_top's ports with pi_sign left floating and one DAC bit forced unknown
STUB_TOP = """
module tercel_top (
    input  logic wclk, input logic clk2g, input logic rst_n,
    input  logic [255:0] rx_data, input logic [255:0] rx_err, input logic [7:0] rx_word_clk,
    output logic [63:0] tx_data, output logic [127:0] pi_therm, output wire [15:0] pi_sign,
    output logic [47:0] dac_code, input logic [5:0] reg_addr, input logic [31:0] reg_wdata, input logic reg_we,
    output logic [31:0] reg_rdata, output logic trained, output logic train_fail
);
    assign tx_data    = '0;
    assign pi_therm   = '0;
    assign dac_code   = {47'd0, 1'bx};
    assign reg_rdata  = '0;
    assign trained    = 1'b0;
    assign train_fail = 1'b0;
endmodule
"""


# ---------------------------------------------------------------------------
# Log reader
# ---------------------------------------------------------------------------
def test_counts_by_port():
    text = CLEAN_LOG.replace("unknown pi_sign 0", "unknown pi_sign 16").replace("unknown trained 0",
                                                                                "unknown trained 1")
    counts = parse_log(text)
    assert counts["pi_sign"] == 16 and counts["trained"] == 1
    assert sum(counts.values()) == 17


@pytest.mark.parametrize("text", [
    CLEAN_LOG.replace("unknown dac_code 0\n", ""),
    CLEAN_LOG.replace("reset test done", ""),
    CLEAN_LOG.replace("unknown tx_data 0", "unknown tx_data x"),
    CLEAN_LOG.replace("unknown tx_data 0", "unknown tx_data 65"),
    CLEAN_LOG.replace("unknown tx_data 0", "unknown tx_data 0\nunknown tx_data 0"),
    CLEAN_LOG.replace("unknown tx_data 0", "unknown rx_data 0"),
    CLEAN_LOG + "\nVCD warning: garbled",
    "",
])
def test_garbled_log_is_refused(text):
    with pytest.raises(ResetError):
        parse_log(text)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def test_logic_has_no_unknown_output(tmp_path):
    counts = unknown_outputs(tmp_path)
    assert sum(counts.values()) == 0


def test_known_unknowns_are_counted(tmp_path):
    stub = tmp_path / "stub_top.sv"
    stub.write_text(STUB_TOP)
    counts = unknown_outputs(tmp_path, sources=[stub])
    assert counts["pi_sign"] == 16
    assert counts["dac_code"] == 1
    assert sum(counts.values()) == 17


def test_missing_simulator_fails(tmp_path, monkeypatch):
    with pytest.raises(ResetError):
        unknown_outputs(tmp_path, iverilog="nokit-iverilog")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ResetError):
        unknown_outputs(tmp_path)


def test_broken_source_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module tercel_top (input logic wclk\n")
    with pytest.raises(ResetError):
        unknown_outputs(tmp_path, sources=[broken])


def test_old_icarus_is_refused(tmp_path, monkeypatch):
    for name, text in (("iverilog", "echo 'Icarus Verilog version 12.0 (stable) ()'"), ("vvp", "exit 0")):
        tool = tmp_path / name
        tool.write_text(f"#!/bin/sh\n{text}\n")
        tool.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ResetError, match="Icarus 12"):
        reset.simulator()
