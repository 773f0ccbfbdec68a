"""The lock plot: VT, the sampled voltage and the sampled phase error against time."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def plot_lock(path, t, vt, held, holds, err_ps, title):
    """Three panels sharing time (us): VT (V), the held SP - SN at each hold (mV), and that
    voltage as phase error at the zero-crossing slope (ps)."""
    step = max(1, len(t) // 20000)          # thin the trace for a small PNG
    fig, ax = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    ax[0].plot(t[::step] * 1e6, vt[::step], lw=0.8)
    ax[0].set_ylabel("VT (V)")
    ax[1].plot(np.asarray(holds) * 1e6, np.asarray(held) * 1e3, ".-", ms=2, lw=0.6)
    ax[1].set_ylabel("held SP - SN (mV)")
    ax[2].plot(np.asarray(holds) * 1e6, err_ps, ".-", ms=2, lw=0.6)
    ax[2].axhline(0, color="grey", lw=0.5)
    ax[2].set_ylabel("phase error (ps)")
    ax[2].set_xlabel("time (us)")
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)
