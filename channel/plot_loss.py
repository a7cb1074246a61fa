#!/usr/bin/env python3
"""Plot the backplane's differential loss to doc/plots/channel_loss.png."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import channel  # noqa: E402

OUTPUT = ROOT / "doc" / "plots" / "channel_loss.png"


def main():
    line = channel.load()
    freq = np.linspace(10e6, 3.2e9, 320)
    line_db = 20 * np.log10(np.abs(line.sdd21(freq)))
    ladder_db = 20 * np.log10(np.abs(line.ladder_sdd21(freq)))
    nyquist = np.array([800e6])
    loss = -20 * np.log10(np.abs(line.sdd21(nyquist)[0]))

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.plot(freq / 1e9, line_db, label="distributed line")
    axes.plot(freq / 1e9, ladder_db, "--", label=f"SPICE ladder, {line.nsec} sections")
    axes.plot(0.8, -loss, "o", color="black")
    axes.annotate(f"{loss:.2f} dB at 800 MHz", (0.8, -loss), textcoords="offset points",
                  xytext=(10, 10))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|SDD21| (dB, 100 ohm)")
    axes.set_xlim(0, 3.2)
    axes.grid(True, alpha=0.4)
    axes.legend(loc="upper right")
    axes.set_title("Backplane loss: channel model (scikit-rf) and ladder")
    figure.text(0.01, 0.01, "Model figures from channel/backplane.param, "
                "written by channel/plot_loss.py", fontsize=8, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
