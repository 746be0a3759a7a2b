#!/usr/bin/env python3
# ============================================================================
# plot_converter.py     Vout and switching node of a converter run
# ============================================================================

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(source, target, title):
    data = np.loadtxt(source, ndmin=2)
    if data.shape[1] < 4:
        raise SystemExit(f"plot_converter: {source} lacks the vout and sw columns")
    time_us = data[:, 0] * 1e6
    vout = data[:, 1]
    sw = data[:, 3]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=90)
    top.plot(time_us, vout, linewidth=0.8)
    top.set_ylabel("Vout (V)")
    top.grid(alpha=0.3)
    bottom.plot(time_us, sw, linewidth=0.4)
    bottom.set_ylabel("sw (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_converter.py WAVE.txt OUT.png [TITLE]")
    main(sys.argv[1], sys.argv[2],
         sys.argv[3] if len(sys.argv) == 4 else "Converter bench, typical corner, schematic")
