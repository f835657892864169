# --------------------------------------------------------------------------------------------------
# plot_step.py: the 1 nF step at typical from the settle bench's waveform (the README's main job)
# --------------------------------------------------------------------------------------------------
"""Usage: python3 docs/plot_step.py RUN_FOLDER OUT.png
RUN_FOLDER is the settle run at tt, cload=1n
(build/signoff/sapdrive.sim.settle/spec/settle/tt_cload_1n). docs/step_1n_tt.png is made by this
script from `make step`; the run that made it is named in the README.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sapdrive import measure  # noqa: E402


def main(folder, png):
    t, w = measure.load_wrdata(Path(folder) / "settle.dat", ["v(out)", "v(inp)", "i(vdd)"])
    fig, axes = plt.subplots(1, 2, figsize=(8, 3), dpi=90)
    for ax, (t0, t1, final) in zip(axes, ((4e-6, 35e-6, 2.7), (64e-6, 95e-6, 0.3))):
        inside = (t >= t0) & (t <= t1)
        ax.plot(t[inside] * 1e6, w["v(inp)"][inside], lw=1, label="inp")
        ax.plot(t[inside] * 1e6, w["v(out)"][inside], lw=1.5, label="out, 1 nF")
        ax.set_xlabel("time (us)")
        ax.grid(alpha=0.3)
        inset = ax.inset_axes([0.45, 0.3, 0.5, 0.4])
        inset.plot(t[inside] * 1e6, (w["v(out)"][inside] - final) * 1e3, lw=1)
        inset.axhline(3, color="k", lw=0.5, ls="--")
        inset.axhline(-3, color="k", lw=0.5, ls="--")
        inset.set_ylim(-10, 10)
        inset.set_ylabel("mV", fontsize=7)
        inset.tick_params(labelsize=6)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, loc="upper left")
    fig.suptitle("sapdrive: 0.3 <-> 2.7 V step into 1 nF, tt, 3.3 V, 27 C (extracted core)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
