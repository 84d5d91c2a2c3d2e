# ---------------------------------------------------------------------------
# tuning.py    DCO tuning curves per band, schematic
# ---------------------------------------------------------------------------
import json
import sys
from multiprocessing import Pool
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from bench import settle, spice  # noqa: E402

CODES = (8191, 7168, 6144, 5120, 4096, 3072, 2048, 1024, 0)
BANDS = range(4)
WORKERS = 2
HERE = Path(__file__).resolve().parent


def sweep(job):
    corner, band, workdir = job
    # a code whose segment has not settled is left out of the curve
    readings = settle.settled_codes(spice.corner(corner), f"{workdir}/b{band}", band, list(CODES), strict=False)
    return band, sorted((reading["code"], reading["f_hz"] / 1e9, reading["vring_v"])
                        for reading in readings if reading is not None)


def main(corner="tt_25c", workdir="build/plots/tuning"):
    with Pool(WORKERS) as pool:
        table = dict(pool.map(sweep, [(corner, band, workdir) for band in BANDS]))
    (HERE / f"tuning_{corner}.json").write_text(json.dumps(table, indent=1))
    plot(table, corner)


def plot(table, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for band, points in sorted(table.items(), key=lambda item: int(item[0])):
        axis.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3,
                  label=f"band {band}")
    axis.axhspan(3.125, 5.0, color="0.9", zorder=0, label="3.125 to 5.0 GHz")
    axis.set_xlabel("DCO code (256 row + 8 column + fine)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"DCO tuning, schematic, {corner} (settled, bench dco deck)", fontsize=9)
    axis.legend(fontsize=7, loc="upper left")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / f"tuning_{corner}.png")


if __name__ == "__main__":
    main(*sys.argv[1:2])
