"""Comla mismatch runs outside CI"""

import sys
from pathlib import Path

from derived import simulate, write_config

CONFIG = Path("build/mismatch/mismatch.toml")

# Rows held over 16 fixed-seed samples, every sample to its limit
ROWS = """\
[[spec]]
name = "op1db_samples"
figure = "drive.pout_dbm"
min = 3
samples = 16
corners = ["slow_hot"]
reason = "mismatch of the compression drive where gain and PAE are lowest"

[[spec]]
name = "pae_samples"
figure = "drive.pae_pct"
min = 6
samples = 16
corners = ["slow_hot"]
reason = "mismatch of the compression drive where gain and PAE are lowest"

[[spec]]
name = "bias_stability_samples"
figure = "bias_step.overshoot_pct"
max = 20
samples = 16
corners = ["fast_cold"]
reason = "mismatch of the bias loops where they are fastest"
"""


def main():
    write_config(CONFIG, ROWS, "scripts/mismatch.py")
    failed = 0
    for bench, corner in (("drive", "slow_hot"), ("bias_step", "fast_cold")):
        label, figures, rows = simulate(CONFIG, bench, corner, ["--samples", "16"])
        failed += figures.startswith("FAILED")
        print(f"{label}: {figures}")
        for row in rows:
            if "_samples" in row:
                print(f"  {row}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
