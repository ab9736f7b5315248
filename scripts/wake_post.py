#!/usr/bin/env python3
"""Wake-up figures from the wake bench"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# 1% of the 100 mVpp full-scale output, either side of the final level
BAND_V = 1e-3
FINAL_FROM_S = 2.8e-6


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    vddd = float(os.environ.get("SIGNOFF_VDDD", "nan"))
    if not vddd > 0:
        raise SystemExit("wake_post: SIGNOFF_VDDD is not set")
    try:
        time, (enable, hold, ready, output) = measure.read_wrdata(os.path.join(directory, "wake.txt"), 4)
        figures = measure.wake_times(time, enable, hold, ready, output, vddd / 2, BAND_V, FINAL_FROM_S)
    except measure.MeasureError as error:
        raise SystemExit(f"wake_post: {error}")
    for name in ("t_wake_us", "t_release_us", "t_ready_us"):
        print(f"{name} = {figures[name]:.4g}")


if __name__ == "__main__":
    main()
