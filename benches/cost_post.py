"""Post script of the deck benches that take more than a minute (settle, clkgen_t, ota1_start): the run's cost.

The deck writes ngspice's `rusage traniter tranpoints trantime` into rusage.txt in its run folder ($SIGNOFF_DIR);
this prints tran_points, tran_iterations and tran_cpu_s from it (python/tempbridge/spicerun.py, read_cost). A
missing or garbled file fails the run.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from tempbridge import spicerun  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        cost = spicerun.read_cost(folder / "rusage.txt")
    except spicerun.SpiceError as error:
        raise SystemExit(f"cost_post: {error}") from None
    print("\n".join(spicerun.cost_lines(cost)))


if __name__ == "__main__":
    main()
