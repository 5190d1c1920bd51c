#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    Datasheet plots from a sign-off run folder
# ----------------------------------------------------------------------------
# Writes doc/img/sparam.png, pulse.png, model.png and overload.png from the
# S-parameter, pulse, model and overload runs that the last
# `signoff run signoff/sorfeed.toml` left in build/.

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from sorfeed import read_network, read_waveform  # noqa: E402

RUNS    = ROOT / "build" / "signoff" / "sorfeed" / "spec"
OUT     = ROOT / "doc" / "img"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


def save(figure, axes, name):
    axes[0].legend(fontsize=7)
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / name)


def sparam():
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for index, corner in enumerate(CORNERS):
        network = read_network(RUNS / "sparam" / corner / "sparam.s2p")
        freq, color = network.f / 1e9, f"C{index}"
        axes[0].semilogx(freq, 20 * np.log10(np.abs(network.s[:, 1, 0])), color=color, label=corner)
        axes[1].semilogx(freq, 20 * np.log10(np.abs(network.s[:, 0, 0])), color=color)
        axes[1].semilogx(freq, 20 * np.log10(np.abs(network.s[:, 1, 1])), "--", color=color)
    axes[0].set(xlabel="frequency (GHz)", ylabel="S21 (dB)", ylim=(0, 25), title="Gain, extracted layout")
    axes[1].set(xlabel="frequency (GHz)", ylabel="dB", ylim=(-40, 0), title="S11 (solid), S22 (dashed)")
    save(figure, axes, "sparam.png")


def pulse():
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=90)
    for corner in CORNERS:
        time, vout = read_waveform(RUNS / "pulse" / corner / "pulse.dat")
        axis.plot(time * 1e12, (vout - vout[0]) * 1e3, label=corner)
    axis.set(xlabel="time (ps)", ylabel="output at 50 ohm (mV)", title="200 uA photodiode pulse, extracted layout")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "pulse.png")


def model():
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for index, corner in enumerate(CORNERS):
        folder, color = RUNS / "model" / corner, f"C{index}"
        transistors = read_network(folder / "transistors.s2p")
        model = read_network(folder / "model.s2p")
        for network, style in ((transistors, "-"), (model, "--")):
            freq = network.f / 1e9
            label = corner if style == "-" else None
            axes[0].semilogx(freq, 20 * np.log10(np.abs(network.s[:, 1, 0])), style, color=color, label=label)
            band = (network.f >= 0.1e9) & (network.f <= 10e9)
            axes[1].semilogx(freq[band], 20 * np.log10(np.abs(network.s[band, 0, 0])), style, color=color)
    axes[0].set(xlabel="frequency (GHz)", ylabel="S21 (dB)", xlim=(1, 56), ylim=(5, 26),
                title="Transistors (solid), model (dashed)")
    axes[1].set(xlabel="frequency (GHz)", ylabel="S11 (dB)", ylim=(-40, 0), title="S11, 0.1 to 10 GHz")
    save(figure, axes, "model.png")


def overload():
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    zoom = (2.5, 10.0)
    low, high = 0.0, 0.0
    for corner in CORNERS:
        time, vout = read_waveform(RUNS / "overload" / corner / "echo.dat")
        time, vout = time * 1e9, (vout - vout[0]) * 1e3
        axes[0].plot(time, vout, label=corner)
        axes[1].plot(time, vout)
        seen = vout[(time >= zoom[0]) & (time <= zoom[1])]
        low, high = min(low, seen.min()), max(high, seen.max())
    margin = 0.1 * (high - low)
    axes[0].set(xlabel="time (ns)", ylabel="output at 50 ohm (mV)",
                title="2 mA pulse, 20 uA echo 3 ns later")
    axes[1].set(xlabel="time (ns)", ylabel="output at 50 ohm (mV)", xlim=zoom,
                ylim=(low - margin, high + margin), title="Echo on the overload tail")
    save(figure, axes, "overload.png")


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    sparam()
    pulse()
    model()
    overload()
