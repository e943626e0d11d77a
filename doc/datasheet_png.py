"""Generates the datasheet's plots (doc/datasheet_*.png) from the run folders of a `signoff run` on signoff/sopulse.toml.

Run as: python3 doc/datasheet_png.py [RUN], where RUN defaults to build/signoff/sopulse (make datasheet-png).
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sopulse import measure, post  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ss_hot": "#d62728", "ff_hot": "#ff7f0e"}
DOC = Path(__file__).resolve().parent
SHAPE_WINDOWS_US = {"1/4 ns triangle": 5, "10/40 ns triangle": 17, "50 ns square": 29}
SHORT_SHAPE_WINDOWS_US = {"1/4 ns triangle": 83, "10/40 ns triangle": 90, "50 ns square": 97}
LSB_V = 1.12e-3
ENC_PARTS = ("pz_network", "csa", "shot", "ota1", "r1", "ota2", "t_network", "r2", "output_filter", "bias", "references")


def figures(path):
    """The name = value lines of a run's log."""
    if not path.is_file():
        raise SystemExit(f"{path} is missing: give the folder of a whole signoff run")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", path.read_text())}


def label(charge):
    return f"{charge:g}".replace(".", "p")


def channel_codes(run):
    table = {}
    for corner in CORNERS:
        found = figures(run / "spec" / "channel" / corner / "command.log")
        charges = np.array(post.CHANNEL_CHARGES_FC)
        order = np.argsort(charges)
        table[corner] = (charges[order], np.array([found[f"code_{label(q)}fc"] for q in charges])[order],
                         np.array([found[f"model_code_{label(q)}fc"] for q in charges])[order])
    return table


def plot_codes(table):
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner, (charges, codes, model) in table.items():
        axes.plot(charges, codes, "o", color=COLOURS[corner], markersize=4, label=f"{corner}, transistors")
        axes.plot(charges, model, "-", color=COLOURS[corner], linewidth=0.8, label=f"{corner}, model")
    axes.set_xlabel("charge (fC)")
    axes.set_ylabel("code")
    axes.set_xlim(0, 82)
    axes.set_ylim(0, 1023)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    save(figure, "datasheet_codes.png")


def plot_inl(table):
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for corner, (charges, codes, _) in table.items():
        slope, intercept = measure.endpoint_fit(charges, codes)
        error = (codes - (slope * charges + intercept)) / (slope * post.FULL_SCALE_FC) * 100
        axes.plot(charges, error, "o-", color=COLOURS[corner], markersize=3, linewidth=0.8, label=corner)
    axes.axhline(0.5, color="grey", linestyle="--", linewidth=0.6)
    axes.axhline(-0.5, color="grey", linestyle="--", linewidth=0.6)
    axes.set_xlabel("charge (fC)")
    axes.set_ylabel("INL (% FS, endpoint fit)")
    axes.set_ylim(-0.6, 0.6)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, "datasheet_inl.png")


def plot_shapes(run):
    """64 fC in three shapes at tt, the standard mode from the shapes bench and the short one from channel_short."""
    sources = (("standard, 0.38 us", run / "spec" / "shapes" / "tt" / "shaper_pulses.txt", SHAPE_WINDOWS_US),
               ("short, 0.25 us", run / "spec" / "channel_short" / "tt" / "channel" / "shaper_pulses.txt",
                SHORT_SHAPE_WINDOWS_US))
    figure, panes = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=100, sharey=True)
    for axes, (mode, path, windows) in zip(panes, sources):
        if not path.is_file():
            raise SystemExit(f"{path} is missing")
        time, volts = np.loadtxt(path, usecols=(0, 1), unpack=True)
        for name, start in windows.items():
            inside = (time >= (start - 0.2) * 1e-6) & (time <= (start + 4) * 1e-6)
            axes.plot((time[inside] - start * 1e-6) * 1e6, volts[inside], linewidth=0.9, label=name)
        axes.set_title(mode, fontsize=8)
        axes.set_xlabel("time after the pulse (us)")
        axes.grid(True, linewidth=0.3)
    panes[0].set_ylabel("shaper output (V)")
    panes[0].legend(fontsize=7)
    save(figure, "datasheet_shapes.png")


def plot_enc(run):
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    width = 0.8 / len(CORNERS)
    for index, corner in enumerate(CORNERS):
        found = figures(run / "spec" / "noise" / corner / "post.log")
        shares = [found[f"{part}_e"] for part in ENC_PARTS]
        axes.bar(np.arange(len(ENC_PARTS)) + (index - 1.5) * width, shares, width, color=COLOURS[corner],
                 label=f"{corner} (total {found['enc_e']:.0f} e-)")
    axes.set_xticks(np.arange(len(ENC_PARTS)))
    axes.set_xticklabels([part.replace("_", " ") for part in ENC_PARTS], rotation=45, ha="right", fontsize=7)
    axes.set_ylabel("ENC share (e- rms)")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=6)
    save(figure, "datasheet_enc.png")


def plot_power_up(run):
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for corner in CORNERS:
        folder = run / "spec" / "power_up" / corner
        path = folder / "power_up.txt"
        if not path.is_file():
            raise SystemExit(f"{path} is missing")
        time, baseline = np.loadtxt(path, usecols=(0, 1), unpack=True)
        settled = figures(folder / "run.log")["settled_v"]
        axes.plot(time * 1e6, (baseline - settled) / LSB_V, linewidth=0.9, color=COLOURS[corner], label=corner)
    axes.axhspan(-1, 1, color="grey", alpha=0.2, linewidth=0)
    axes.set_xlim(0, 200)
    axes.set_ylim(-20, 20)
    axes.set_xlabel("time after VDD starts to rise (us)")
    axes.set_ylabel("V_BL against its settled level (LSB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, "datasheet_power_up.png")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=100)
    plt.close(figure)
    size = (DOC / name).stat().st_size
    if size > 100_000:
        raise SystemExit(f"{name} is {size} bytes, over the 100 kB that a committed plot may take")


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sopulse")
    table = channel_codes(run)
    plot_codes(table)
    plot_inl(table)
    plot_shapes(run)
    plot_enc(run)
    plot_power_up(run)


if __name__ == "__main__":
    main()
