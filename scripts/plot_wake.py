#!/usr/bin/env python3
"""Plot the wake bench's waveform: IF output, pd and ready, and the trim code, from its wake.txt."""
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

TRIM = [f"v(xdut.trim{bit})" for bit in range(5)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="wake.txt of a wake bench run")
    parser.add_argument("png")
    parser.add_argument("--title", required=True)
    args = parser.parse_args()
    try:
        with open(args.table) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle)
        column = {name: index for index, name in enumerate(names)}
        needed = ["time", "v(pd)", "v(ready)", "v(if_p)", "v(if_n)", "v(vcc)"] + TRIM
        missing = [name for name in needed if name not in column]
        if missing or data.ndim != 2 or len(data) < 10:
            raise ValueError(f"{args.table} lacks {', '.join(missing) or 'data'}")
    except (OSError, ValueError) as error:
        print(f"plot_wake: {error}", file=sys.stderr)
        return 1

    time = data[:, column["time"]] * 1e6
    vcc = data[:, column["v(vcc)"]]
    code = sum((data[:, column[name]] > vcc / 2) * (1 << bit) for bit, name in enumerate(TRIM))
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.2),
                                                 gridspec_kw={"height_ratios": [3, 1, 1.4]})
    top.plot(time, 1e3 * (data[:, column["v(if_p)"]] - data[:, column["v(if_n)"]]), linewidth=0.6)
    top.set_ylabel("IF, mV")
    top.set_title(args.title, fontsize=9)
    middle.plot(time, data[:, column["v(pd)"]], label="pd")
    middle.plot(time, data[:, column["v(ready)"]], label="ready")
    middle.set_ylabel("V")
    middle.legend(loc="center right", fontsize=7)
    bottom.step(time, code, where="post")
    bottom.set_ylabel("trim code")
    bottom.set_ylim(-1, 32)
    bottom.set_xlabel("time, us")
    for axis in (top, middle, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
