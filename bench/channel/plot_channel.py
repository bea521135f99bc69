#!/usr/bin/env python3
"""Plots the channel's loss and far-end crosstalk into doc/plots/channel_loss.png."""

import sys
import tempfile
from pathlib import Path

import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sabagc import channel, ngspice  # noqa: E402

NETLIST = ROOT / "bench" / "channel" / "channel.spice"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"
CONDUCTORS = ["1p", "1n", "2p", "2n", "3p", "3n"]
LINES = {"2": "victim Sdd21", "1": "FEXT from line 1", "3": "FEXT from line 3"}


def deck():
    """One channel for each driven line, every port loaded with 50 ohm."""
    lines = ["* channel loss and crosstalk", f".include {NETLIST}"]
    for driven in LINES:
        ends = {f"{end}{c}": f"{end}{c}_{driven}" for c in CONDUCTORS for end in ("in", "out")}
        lines.append(f"xch{driven} " + " ".join(ends[f"in{c}"] for c in CONDUCTORS) + " "
                     + " ".join(ends[f"out{c}"] for c in CONDUCTORS) + " 0 channel")
        for port, net in ends.items():
            if port.startswith("in") and port[2] == driven:
                lines.append(f"v{net} s{net} 0 dc 0 ac {0.5 if port.endswith('p') else -0.5}")
                lines.append(f"r{net} s{net} {net} 50")
            else:
                lines.append(f"r{net} {net} 0 50")

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "ac lin 500 10meg 5g"]
    for driven in LINES:
        victim = f"v(out2p_{driven}) - v(out2n_{driven})"
        lines += [f"let d{driven}_re = real({victim})", f"let d{driven}_im = imag({victim})"]
    lines += ["wrdata loss.txt " + " ".join(f"d{d}_re d{d}_im" for d in LINES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    with tempfile.TemporaryDirectory() as folder:
        ngspice.run(deck(), folder, "loss")
        frequency, phasors = channel.read_ac(Path(folder) / "loss.txt", [f"d{d}" for d in LINES])

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=90)
    for (driven, label), phasor in zip(LINES.items(), phasors):
        style = "-" if driven == "2" else ("--" if driven == "1" else ":")
        axis.plot(frequency / 1e9, channel.db(channel.sdd21(phasor, 0)), style, label=label)
    axis.axvline(1.0, color="grey", linewidth=0.8)
    for target in (-4, -42):
        axis.plot([1.0], [target], "k+", markersize=9)
        axis.annotate(f"{target} dB", (1.0, target), xytext=(6, 4), textcoords="offset points", fontsize=8)
    axis.set_xlim(0, 5)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB, 100 ohm differential ports")
    axis.set_title("Package trace model")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    print(f"wrote {PLOT}, {PLOT.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
