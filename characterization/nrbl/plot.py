"""PNG of the 32 outputs of the nominal run, one trace per stage stacked, per corner (small file)."""
from pathlib import Path


def outputs_png(runs: dict, n: int, out: Path):
    """runs: corner -> (table from judge.read_wrdata, Timing)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(runs), figsize=(5.5 * len(runs), 7), squeeze=False)
    for ax, (corner, (tab, t)) in zip(axes[0], runs.items()):
        us = [x * 1e6 for x in tab["time"]]
        for k in range(1, n + 1):
            ax.plot(us, [k + 0.8 * v / t.vclk for v in tab[f"v(o{k})"]], lw=0.6, color="C0" if k % 2 else "C3")
        ax.set_title(f"{corner}: clock {t.vclk:g} V, flat top {t.th * 1e9:g} ns, gap {t.gap * 1e9:g} ns", fontsize=8)
        ax.set_xlabel("time (us)")
        ax.set_ylabel("stage k: k + 0.8 x v(out_k) / Vclk")
        ax.set_ylim(0.5, n + 1.2)
        ax.tick_params(labelsize=7)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=80)
    plt.close(fig)
    return out
