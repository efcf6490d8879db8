#!/usr/bin/env python3
"""Plot the noise bench's contributions (share_NAME lines of its output, relative to the source's own noise)."""
import argparse
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("log", help="output of a noise bench run")
    parser.add_argument("png")
    parser.add_argument("--title", required=True)
    args = parser.parse_args()
    try:
        text = open(args.log).read()
    except OSError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1
    shares = {name: float(value) for name, value in re.findall(r"^share_(\w+) = (\S+)$", text, re.MULTILINE)}
    figure_db = re.findall(r"^nf_dsb_db = (\S+)$", text, re.MULTILINE)
    if "source" not in shares or len(figure_db) != 1:
        print(f"plot_noise: {args.log} has no share_source or no single nf_dsb_db", file=sys.stderr)
        return 1

    # share_folding is the part of all the others that comes from the LO harmonics, so it is not a bar.
    shown = sorted((item for item in shares.items() if item[1] >= 0.01 and item[0] != "folding"),
                   key=lambda item: item[1])
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.barh([name.replace("_", " ") for name, _ in shown], [share for _, share in shown])
    axis.set_xlabel("output noise power relative to the source's own (both sidebands)")
    folding = f", {shares['folding']:.2f} of it folded from the LO harmonics" if "folding" in shares else ""
    axis.set_title(f"{args.title}, NF {float(figure_db[0]):.2f} dB{folding}", fontsize=9)
    axis.grid(axis="x", alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
