"""The model's cold start at tt through calibration to lock, with its plot.

    signoff sim benches/lock.toml lock --corner tt --out build/lock   (make lock)
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != BENCHES]
sys.path.insert(0, str(ROOT))

from kakariki.corner import Corner  # noqa: E402
from kakariki.phase_model import code_at, edges  # noqa: E402
from model import runs  # noqa: E402
from model.characterise import characterise  # noqa: E402

N, K = 29, 45056
STOP = 0.50e-3
BAND_PINS = ("b4", "b3", "b2", "b1", "b0")
CODE_PINS = ("c4", "c3", "c2", "c1", "c0")


def plot(waves, vdd, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = waves["time"] * 1e6
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(7, 6))
    top.plot(time, waves["v(vtune)"], linewidth=0.6)
    top.set_ylabel("vtune (V)")
    middle.plot(time, waves["v(fout)"] / 1e9 if np.max(waves["v(fout)"]) > 1e6 else waves["v(fout)"], linewidth=0.6)
    middle.set_ylabel("f_out (GHz)")
    for name, label in (("lock", "lock"), ("cp_en", "cp_en"), ("force", "force")):
        bottom.plot(time, waves[f"v({name})"] / vdd, linewidth=0.8, label=label)
    bottom.set_ylabel("logic")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="center left", fontsize=8)
    figure.suptitle(f"Cold start to lock, model at {corner}, N = {N}, K = {K} (blocks from the schematics)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    corner = Corner()
    model = runs.blocks(characterise(corner))
    case = runs.Case("cold_start", STOP, ratio=N + K / 2**17, step=2e-9, writes=[(0.5e-6, 1, (N << 17) | K)])
    waves, cpu = runs.simulate(corner.folder / "cold_start", case, model)
    vdd = corner.vdd

    rises = edges(waves["time"], waves["v(lock)"], vdd / 2)
    if rises.size == 0:
        print("locked = 0")
        raise SystemExit("the model never locked from its cold start")
    print(f"lock_us = {rises[0] * 1e6:.2f}")
    print(f"band = {code_at(waves['time'], [waves[f'v({pin})'] for pin in BAND_PINS], rises[0], vdd / 2)}")
    print(f"icode = {code_at(waves['time'], [waves[f'v({pin})'] for pin in CODE_PINS], rises[0], vdd / 2)}")
    print(f"vtune_lock_v = {np.interp(rises[0], waves['time'], waves['v(vtune)']):.4f}")
    print(f"locked = {int(waves['v(lock)'][-1] > vdd / 2)}")
    print(f"model_cpu_s = {cpu:.0f}")
    plot(waves, vdd, corner.folder / "lock_transient.png", corner.folder.name)


if __name__ == "__main__":
    main()
