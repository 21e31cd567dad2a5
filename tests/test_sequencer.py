"""The sequencer's cmrst line (rtl/sequencer.sv) in plain Icarus: high while rst_n is low and through the
first 4 clocks of the 12-clock wake, low in the rest of the wake, in idle and through a whole conversion, while
rst still marks every reset clock."""

import shutil
import subprocess

import pytest

from tempbridge import cosim

BENCH = r"""
`timescale 1ns/1ps
module tb;
    reg clk = 0, rst_n = 1, start = 0, long = 0, b = 0;
    wire rst, pol, busy, done, cmrst;
    sequencer dut (.clk(clk), .rst_n(rst_n), .start(start), .long(long), .b(b),
                   .rst(rst), .pol(pol), .busy(busy), .done(done), .cmrst(cmrst));
    always #250 clk = ~clk;
    integer k;
    initial begin
        #5 rst_n = 0;                                           // power-on reset, before any edge
        #95 $display("low %0d %0d %0d", rst, busy, cmrst);
        #1000 rst_n = 1;                                        // released between edges
        for (k = 0; k < 14; k = k + 1) begin
            @(posedge clk); #10 $display("wake %0d %0d %0d %0d", k, rst, busy, cmrst);
        end
        start = 1; @(posedge clk); #10 start = 0;
        for (k = 0; k < 140; k = k + 1) begin
            @(posedge clk); #10 $display("conv %0d %0d %0d %0d", k, rst, busy, cmrst);
        end
        #50 rst_n = 0; #10 $display("again %0d %0d %0d", rst, busy, cmrst);
        $finish;
    end
endmodule
"""


def run_bench(tmp_path, source=cosim.RTL):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the sequencer test")
    tb = tmp_path / "tb.sv"
    tb.write_text(BENCH)
    out = tmp_path / "tb.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(out), str(source), str(tb)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    rows = [line.split() for line in r.stdout.splitlines() if line.split()[:1] in (["low"], ["wake"], ["conv"], ["again"])]
    assert rows, r.stdout
    return rows


def test_cmrst_high_in_reset_and_wake_only(tmp_path):
    rows = run_bench(tmp_path)
    assert rows[0] == ["low", "1", "1", "1"]
    wake = [r for r in rows if r[0] == "wake"]
    # the wake: cmrst high after the first three edges, low from the fourth; busy high after the first eleven,
    # low from the twelfth
    assert [int(r[4]) for r in wake] == [1] * 3 + [0] * 11
    assert [int(r[3]) for r in wake] == [1] * 11 + [0] * 3
    conv = [r for r in rows if r[0] == "conv"]
    assert len(conv) == 140
    assert all(r[4] == "0" for r in conv)                  # the CMFB stays closed through the conversion
    rst = [int(r[2]) for r in conv]
    # two halves of 64 clocks; the edge that takes the start opens reset A, whose second clock ends one
    # edge after the first row
    assert rst.count(0) == 128 and rst[:2] == [1, 0]
    assert rows[-1] == ["again", "1", "1", "1"]            # rst_n low again: cmrst at once


def test_bench_sees_a_sequencer_without_cmrst(tmp_path):
    # a planted fault, cmrst never rising in the wake, is what the first test's wake check reads
    src = cosim.RTL.read_text().replace("cmrst_n = (state_n == S_WAKE) && (cnt_n < 10'(RECHARGE_CLOCKS));",
                                        "cmrst_n = 1'b0;")
    assert src != cosim.RTL.read_text()
    bad = tmp_path / "sequencer_bad.sv"
    bad.write_text(src)
    rows = run_bench(tmp_path, source=bad)
    wake = [int(r[4]) for r in rows if r[0] == "wake"]
    assert wake == [0] * 14
