"""Eye and training plots for the datasheet."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

UI_PS = 625.0
SOURCES = ("model", "schematic", "extracted")


def _check_title(title):
    if not any(source in title.lower() for source in SOURCES):
        raise ValueError(f"plot title {title!r} must say whether it is model, schematic or extracted")


def eye_plot(path, t, v, clock_edges, title, ui_ps=UI_PS):
    """Overlay of v (mV against ps) over one UI either side of each clock edge."""
    _check_title(title)
    t, v, clock_edges = (np.asarray(a, dtype=float) for a in (t, v, clock_edges))
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    window = np.linspace(-ui_ps, ui_ps, 257)
    for edge in clock_edges:
        if edge - ui_ps >= t[0] and edge + ui_ps <= t[-1]:
            axes.plot(window, np.interp(edge + window, t, v), color="tab:blue", alpha=0.15, lw=0.8)
    axes.axvline(0.0, color="black", lw=0.8, ls="--")
    axes.set_xlabel("time from clock edge (ps)")
    axes.set_ylabel("differential (mV)")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def training_plot(path, trace, title):
    """Gain, tap and PI codes against word from an adaptation trace."""
    _check_title(title)
    figure, (codes, phase) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    words = np.arange(len(trace["gain"]))
    for name in ("gain", "tap1", "tap2", "tap3"):
        codes.step(words, trace[name], where="post", label=name, lw=1)
    codes.set_ylabel("code")
    codes.legend(loc="upper right", fontsize=8, ncol=4)
    codes.grid(alpha=0.3)
    # unwrap so that a step from 63 to 0 reads as one code
    code = np.asarray(trace["pi_data"])
    unwrapped = code[0] + np.concatenate(([0], np.cumsum((np.diff(code) + 32) % 64 - 32)))
    phase.step(words, unwrapped, where="post", color="tab:purple", lw=1)
    phase.set_ylabel("PI data code, unwrapped")
    phase.set_xlabel("word")
    phase.grid(alpha=0.3)
    codes.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def eye_contour_plot(path, eye, title, ui_ps=UI_PS):
    """Statistical eye's opening against phase, one curve a BER, drawn as the eye's upper and
    lower contours."""
    _check_title(title)
    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=100)
    phases = np.asarray(eye.phases_ps) / ui_ps
    for ber in sorted(eye.opening_mv, reverse=True):
        opening = np.asarray(eye.opening_mv[ber], dtype=float)
        half = np.where(opening > 0, opening / 2, np.nan)
        line, = axes.plot(phases, half, lw=1, label=f"{ber:.0e}")
        axes.plot(phases, -half, lw=1, color=line.get_color())
    axes.set_xlabel("sampling phase from the trained data phase (UI)")
    axes.set_ylabel("half opening (mV)")
    axes.legend(title="BER", loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def scan_plot(path, edges, title):
    """Eye-scan edges in PI codes and trim steps: measured by the scanner (filled) against the
    statistical eye's prediction (open)."""
    _check_title(title)
    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=100)
    for number, edge in enumerate(edges):
        label = number == 0
        if edge["kind"] == "phase":
            points = [(edge["measured"], 0.0), (edge["predicted"], 0.0)]
        else:
            points = [(edge["phase"], edge["measured"]), (edge["phase"], edge["predicted"])]
        (mx, my), (px, py) = points
        axes.plot([mx, px], [my, py], color="grey", lw=0.8)
        axes.plot(mx, my, "o", color="tab:blue", ms=6, label="measured, 2e4 bits a point" if label else None)
        axes.plot(px, py, "o", mfc="none", color="tab:red", ms=9, label="statistical eye" if label else None)
    axes.axhline(0.0, color="black", lw=0.6)
    axes.axvline(0.0, color="black", lw=0.6)
    axes.set_xlabel("error clock offset from the data clock (PI codes)")
    axes.set_ylabel("error threshold from the centre (trim steps)")
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
