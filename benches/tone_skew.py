#!/usr/bin/env python3
# Skew of a full-scale tone at codes 32 and 32

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from image import tone_fit  # noqa: E402

TAG = "tone_skew"


def main():
    channels = tone_fit(Path(os.environ["SIGNOFF_DIR"]), TAG)
    print(f"skew_ps = {1e12 * channels['skew_s']:.6g}")
    print(f"gain_mismatch_pct = {100 * (channels['gain_b'] / channels['gain_a'] - 1):.6g}")
    print(f"offset_difference_mv = {1e3 * (channels['offset_b_v'] - channels['offset_a_v']):.6g}")
    print(f"bandwidth_a_ghz = {1e-9 * channels['bandwidth_a_hz']:.6g}")
    print(f"bandwidth_b_ghz = {1e-9 * channels['bandwidth_b_hz']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"{TAG}: {error}", file=sys.stderr)
        sys.exit(1)
