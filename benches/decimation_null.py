#!/usr/bin/env python3
"""Decimation null bench runner."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import chain  # noqa: E402

DECIMATION_NULL_TONE = "10e6"
DECIMATION_START = {"0": "240n", "90": "265n"}
JOBS = 3


def runs():
    return chain.tone_runs({DECIMATION_NULL_TONE: DECIMATION_START, chain.FIRST_NULL_TONE: chain.TONE_START})


def main():
    # Run the tone-free, both nulls and the 1 MHz transients, three at a time
    return chain.run_bench(runs(), ["decimation_null_post.py", "--null", DECIMATION_NULL_TONE], jobs=JOBS)


if __name__ == "__main__":
    sys.exit(main())
