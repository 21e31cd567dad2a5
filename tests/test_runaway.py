"""The reader of tools/osdiwrap.c's log (python/tempbridge/runaway.py) and the wrapper itself on a small deck."""

import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from tempbridge.runaway import RunawayError, clusters, read

ROOT = Path(__file__).resolve().parents[1]

LOG = """osdiwrap: /kit/psp103.osdi: PSP103VA wrapped, 4 terminals
t=0.000000000e+00 VOLT n.x1.nsg13_hv_nmos flags=0x2175 ret=0 D=40 G=0 S=0 B=0
t=2.600000000e-05 VOLT n.xcmp.xm3.nsg13_hv_nmos flags=0x21ff ret=0 D=12.5 G=1 S=0 B=0
t=2.600000100e-05 VOLT n.xcmp.xm4.nsg13_hv_nmos flags=0x21ff ret=0 D=-136 G=1 S=0 B=0
t=2.600000200e-05 VOLT n.xcmp.xm3.nsg13_hv_nmos flags=0x21ff ret=0 D=20 G=1 S=0 B=0
t=3.000000000e-05 NANRES n.xcmp.xla3.nsg13_hv_nmos flags=0x21ff ret=0 D=-nan G=1 S=0 B=0
osdiwrap: 5000 evaluations, 5 out of bounds
"""


def test_events_and_clusters_of_a_known_log(tmp_path):
    (tmp_path / "w.log").write_text(LOG)
    events, summary = read(tmp_path / "w.log")
    assert summary == (5000, 5)
    assert len(events) == 4                      # the operating point's line (no transient flag, t = 0) left out
    cl = clusters(events)
    assert [c["count"] for c in cl] == [3, 1]
    assert cl[0]["start"] == pytest.approx(26e-6) and cl[0]["vmax"] == pytest.approx(136.0)
    assert cl[0]["first"] == "n.xcmp.xm3.nsg13_hv_nmos" and cl[0]["instances"]["n.xcmp.xm3.nsg13_hv_nmos"] == 2
    assert math.isinf(cl[1]["vmax"])             # nan reads as unbounded


def test_cluster_gap_splits_and_joins_in_either_order():
    ev = [(1e-6, "a", 11.0), (1e-6 + 4e-9, "b", 50.0), (1e-6 + 20e-9, "c", 12.0)]
    assert [c["count"] for c in clusters(ev)] == [2, 1]
    assert [c["count"] for c in clusters(list(reversed(ev)))] == [2, 1]
    assert clusters(ev)[0]["vmax"] == 50.0 and clusters(list(reversed(ev)))[0]["vmax"] == 50.0
    assert [c["count"] for c in clusters(ev, gap=30e-9)] == [3]


def test_bad_logs_fail(tmp_path):
    with pytest.raises(RunawayError, match="no log"):
        read(tmp_path / "none.log")
    (tmp_path / "w.log").write_text(LOG.replace("osdiwrap: 5000 evaluations, 5 out of bounds\n", ""))
    with pytest.raises(RunawayError, match="summary"):
        read(tmp_path / "w.log")
    (tmp_path / "w.log").write_text(LOG.replace("D=12.5", "D 12.5"))
    with pytest.raises(RunawayError, match="garbled"):
        read(tmp_path / "w.log")
    (tmp_path / "w.log").write_text(LOG.replace("5000 evaluations", "many evaluations"))
    with pytest.raises(RunawayError, match="garbled summary"):
        read(tmp_path / "w.log")


DECK = """osdiwrap test: an inverter on the kit's PSP
.lib {kit}/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
vdd vdd 0 3.3
vin in 0 pulse(0 3.3 1n 0.1n 0.1n 5n 10n)
xmn out in 0 0 sg13_hv_nmos w=1u l=0.45u
xmp out in vdd vdd sg13_hv_pmos w=2u l=0.4u
.options num_threads=1
.tran 0.1n 20n
.print tran v(out)
.end
"""


@pytest.mark.parametrize("vlim, expect_lines", [(2.0, True), (30.0, False)])
def test_wrapper_on_an_inverter(tmp_path, vlim, expect_lines):
    # 3.3 V on the terminals: past a 2 V bound at every evaluation, never past 30 V
    if shutil.which("cc") is None or shutil.which("ngspice") is None:
        pytest.fail("cc and ngspice are needed for the wrapper's test")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    lib = tmp_path / "osdiwrap.so"
    subprocess.run(["cc", "-O2", "-shared", "-fPIC", "-o", str(lib), str(ROOT / "tools/osdiwrap.c"), "-ldl"],
                   check=True)
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "t.sp").write_text(DECK.format(kit=kit))
    env = dict(os.environ, PDK_ROOT=str(kit.parent), PDK="ihp-sg13g2", LD_PRELOAD=str(lib),
               OSDIWRAP_LOG=str(tmp_path / "w.log"), OSDIWRAP_VLIM=str(vlim), OSDIWRAP_MAX="100000")
    r = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-500:]
    text = (tmp_path / "w.log").read_text()
    assert "PSP103VA wrapped, 4 terminals" in text
    events, (n_eval, n_out) = read(tmp_path / "w.log")
    assert n_eval > 100
    if expect_lines:
        assert n_out > 0.9 * n_eval and events
        assert {e[1] for e in events} == {"n.xmn.nsg13_hv_nmos", "n.xmp.nsg13_hv_pmos"}
    else:
        assert n_out == 0 and not events
