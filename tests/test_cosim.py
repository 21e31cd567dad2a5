"""The sequencer's d_cosim lines and compile step."""

import pytest

from tempbridge import cosim


def test_compile_into_lower_case_name(tmp_path):
    out = cosim.compile_sequencer(tmp_path / "Run_Folder")
    assert out.name == "sequencer.vvp" and out.stat().st_size > 0


def test_rtl_ports_are_in_deck_order():
    assert cosim.ports() == (("clk", "rst_n", "start", "long", "b"),
                             ("rst", "pol", "busy", "done", "cmrst"))


def test_ports_out_of_order_fail(tmp_path):
    # a module whose outputs the deck would connect to the wrong nets (cmrst ahead of done)
    src = tmp_path / "sequencer.sv"
    src.write_text("module sequencer (input wire clk, input wire rst_n, input wire start, input wire long,\n"
                   "  input wire b, output reg rst, output reg pol, output reg busy, output reg cmrst,\n"
                   "  output reg done);\nendmodule\n")
    with pytest.raises(cosim.CosimError):
        cosim.compile_sequencer(tmp_path / "out", source=src)


def test_text_orders_ports_and_names_the_file():
    t = cosim.sequencer_text(clk="ck", rst_n="rn", rst="r", pol="p", cmrst="cr")
    assert 'sim_args=["sequencer.vvp"]' in t
    assert "aseq_in [ck rn start long b]" in t
    assert "in_low=0.6 in_high=0.6" in t  # one threshold: no 0 -> X -> 1 double edge
    assert "aseq_out [seq_q0 seq_q1 seq_q2 seq_q3 seq_q4] [seq_a0 seq_a1 seq_a2 seq_a3 seq_a4]" in t
    assert "xseq_br r seq_a0 vddd 0 sg13g2_buf_2" in t
    assert "xseq_bp p seq_a1 vddd 0 sg13g2_buf_2" in t
    assert "xseq_bcr cr seq_a4 vddd 0 sg13g2_buf_2" in t


def test_missing_source_fails(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.compile_sequencer(tmp_path, source=tmp_path / "none.sv")


def test_sequencer_instance_for_command_benches(tmp_path):
    seq = cosim.sequencer(tmp_path)
    assert (tmp_path / "sequencer.vvp").is_file()
    t = seq.instance(clk="clk", rst_n="rstn_a", start="start_a", long="long_a", b="dl",
                     rst="rst_s", pol="pol_s", busy="busy_s", done="done_s", cmrst="cmrst_s", vddd=1.08)
    assert "aseq_in [clk rstn_a start_a long_a dl]" in t
    assert "in_low=0.54 in_high=0.54" in t
    assert "aseq_out [seq_q0 seq_q1 seq_q2 seq_q3 seq_q4] [rst_s pol_s busy_s done_s cmrst_s]" in t
    assert "out_high=1.08" in t and "sg13g2_buf_2" not in t
    with pytest.raises(cosim.CosimError):
        seq.instance(vddd=3.3)
