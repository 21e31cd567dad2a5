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


# ---- the sequencer and the filter (conv_logic) for the conv bench --------------------------------------------------

def test_logic_compiles_with_the_sequencers_ports(tmp_path):
    out = cosim.compile_logic(tmp_path / "Run_Folder")
    assert out.name == "conv_logic.vvp" and out.stat().st_size > 0
    assert cosim.ports(cosim.LOGIC_TOP, "conv_logic") == (cosim.INPUTS, cosim.OUTPUTS)
    t = cosim.sequencer(tmp_path, logic=True).instance(vddd=1.2)
    assert 'sim_args=["conv_logic.vvp"]' in t


def test_logic_with_a_missing_source_fails(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.compile_logic(tmp_path, rtl=(tmp_path / "none.sv",))


def test_vector_port_is_refused(tmp_path):
    src = tmp_path / "conv_logic.sv"
    src.write_text("module conv_logic (input wire clk, output wire [3:0] q);\nendmodule\n")
    with pytest.raises(cosim.CosimError):
        cosim.ports(src, "conv_logic")


def test_filter_code_reader(tmp_path):
    path = tmp_path / "filter_code.txt"
    with pytest.raises(cosim.CosimError):
        cosim.read_filter_code(path)                 # missing
    path.write_text("-1290 0\n4000 1\n")
    assert cosim.read_filter_code(path) == [(-1290, 0), (4000, 1)]
    for garbled in ("12\n", "12 2\n", "1.5 0\n", "12 0 1\n", "x 0\n"):
        path.write_text(garbled)
        with pytest.raises(cosim.CosimError):
            cosim.read_filter_code(path)
    path.write_text("")
    assert cosim.read_filter_code(path) == []


def test_filter_in_d_cosim_gives_the_reference_decode(tmp_path):
    """The logic in ngspice's d_cosim, b a fixed pseudo-random bit a clock (changing while clk is low): the code it
    writes equals the reference filter's decode of b at the 64 rising edges after rst falls in each half."""
    import random
    import shutil
    import numpy as np
    from tempbridge import refloop
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path / "run"
    seq = cosim.sequencer(folder, logic=True)
    rng = random.Random(7)
    period, clk0 = 500e-9, 1.5e-6
    bits = [rng.randint(0, 1) for _ in range(160)]
    points = ["0 0"]
    for k, bit in enumerate(bits):                   # bit k holds from the fall before edge k to the next fall
        at = clk0 + (k - 0.5) * period + 10e-9
        points.append(f"{at:.6g} {points[-1].split()[1]}")
        points.append(f"{at + 1e-9:.6g} {1.2 * bit:.3g}")
    deck = f"""* filter in d_cosim
vclk clk 0 pulse(0 1.2 {clk0} 1n 1n 249n 500n)
vrstn rstn 0 pwl(0 0 1.6u 0 1.601u 1.2)
vstart start 0 pwl(0 0 8.1u 0 8.101u 1.2 8.6u 1.2 8.601u 0)
vlong long 0 0
vb b 0 pwl({' '.join(points)})
{seq.instance(clk="clk", rst_n="rstn", start="start", long="long", b="b", rst="rst", pol="pol", busy="busy",
              done="done", cmrst="cmrst")}
.tran 10n 75.5u
.control
run
wrdata waves.txt v(clk) v(rst)
.endc
.end
"""
    (folder / "t.sp").write_text(deck)
    import subprocess
    subprocess.run(["ngspice", "-b", "t.sp"], cwd=folder, capture_output=True, text=True, check=True)
    data = np.loadtxt(folder / "waves.txt")
    t, clk, rst = data[:, 0], data[:, 1], data[:, 3]
    rises = t[1:][(clk[:-1] < 0.6) & (clk[1:] >= 0.6)]
    falls = t[1:][(rst[:-1] >= 0.6) & (rst[1:] < 0.6)]
    assert len(falls) == 2
    halves = []
    for fall in falls:
        edges = rises[rises > fall + 1e-9][:64]
        halves.append([bits[int(round((e - clk0) / period))] for e in edges])
    ((code, over),) = cosim.read_filter_code(folder / cosim.FILTER_CODE)
    assert code == refloop.filter(*halves)
    assert code != refloop.filter(*[[bits[int(round((e - clk0) / period)) + 1] for e in rises[rises > f + 1e-9][:64]]
                                    for f in falls])      # one clock later reads another code
