"""Figures (matplotlib, PNG): model tables, receivers, waveforms, error histograms."""
from __future__ import annotations

import os
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def _save(fig, path: Path, dpi: int = 90) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.stem + ".tmp.png")
    fig.savefig(tmp, dpi=dpi, bbox_inches="tight")
    plt.close(fig)
    os.replace(tmp, path)
    return path


def plot_arc(model, path: Path) -> Path:
    """Output stage I(Vint, Vout) as a family of curves, and every chain stage's table."""
    stages = list(model.stages)
    fig, axes = plt.subplots(1, len(stages) + 1, figsize=(4 * (len(stages) + 1), 3.6), squeeze=False)
    def family(ax, tab, title):
        d = len(tab.axes)
        vout = tab.axes[-1]
        sel = np.linspace(0, len(tab.axes[0]) - 1, 7).astype(int)
        for i in sel:
            if d == 2:
                y = tab.values[i, :]
            else:
                y = tab.values[i, -1, :]
            ax.plot(vout, y * 1e6, label=f"{tab.names[0]}={tab.axes[0][i]:.2f} V")
        ax.set_xlabel(f"V({tab.names[-1]}) [V]")
        ax.set_ylabel("I into node [uA]")
        ax.set_title(title, fontsize=9)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6)
    for ax, s in zip(axes[0], stages):
        extra = f" ({s.inputs[1]} at its top)" if len(s.inputs) > 1 else ""
        family(ax, s.table, f"stage {s.node}: I({', '.join(s.inputs)}, {s.node}){extra}")
    family(axes[0][-1], model.out_table, f"output {model.output}: I({', '.join(model.out_table.names)})")
    fig.suptitle(f"{model.cell} {model.pin}->{model.output} {model.edge}")
    return _save(fig, path)


def plot_receivers(cm, path: Path) -> Path:
    pins = sorted({r.pin for r in cm.receivers})
    fig, axes = plt.subplots(1, len(pins), figsize=(3.6 * len(pins), 3.2), squeeze=False)
    for ax, p in zip(axes[0], pins):
        for r in cm.receivers:
            if r.pin == p:
                ax.plot(r.v, np.array(r.c) * 1e15, label=f"{r.edge} {r.state}")
        ax.set_title(f"{cm.cell} {p}: C(V)", fontsize=9)
        ax.set_xlabel("V [V]")
        ax.set_ylabel("C [fF]")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=5)
    return _save(fig, path)


def plot_waves(path: Path, t, series: dict, title: str) -> Path:
    fig, ax = plt.subplots(figsize=(7, 4))
    for name, v in series.items():
        ax.plot(np.asarray(t) * 1e9, v, label=name)
    ax.set_xlabel("time [ns]")
    ax.set_ylabel("V")
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    return _save(fig, path)


def plot_histograms(path: Path, errors: dict, title: str, bar: float = 5.0) -> Path:
    """errors: arc -> (delay errors %, slew errors %)."""
    arcs = sorted(errors)
    fig, axes = plt.subplots(len(arcs), 2, figsize=(8, 1.7 * len(arcs) + 0.6), squeeze=False)
    for row, a in zip(axes, arcs):
        for ax, vals, what in zip(row, errors[a], ("delay", "slew")):
            vals = np.asarray(vals)
            # values past the frame are drawn in its outermost bins
            ax.hist(np.clip(vals, -1.19 * bar, 1.19 * bar), bins=np.linspace(-1.2 * bar, 1.2 * bar, 49), color="tab:blue" if what == "delay" else "tab:orange")
            ax.axvline(-bar, color="r", lw=0.8)
            ax.axvline(bar, color="r", lw=0.8)
            ax.set_title(f"{a} {what}: n={len(vals)} worst {np.max(np.abs(vals)):.2f}%", fontsize=7)
            ax.tick_params(labelsize=6)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    return _save(fig, path, dpi=90 if len(arcs) <= 12 else 50)     # many arcs: keep the file small
