# ---------------------------------------------------------------------------
# phase_noise.py    closed-loop phase noise by source, model estimate
# ---------------------------------------------------------------------------
import json
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
LABELS = {"ring": "ring devices (ISF)", "vring": "DCR, shunt and SSA on VRING",
          "tdc_q": "TDC quantization", "dsm_q": "modulator quantization"}


def main(record_path, corner):
    record = json.loads(Path(record_path).read_text())
    if record.get("corner") != corner:
        raise SystemExit(f"{record_path} is from {record.get('corner')!r}, not {corner}")
    target = HERE / f"phase_noise_{corner}.json"
    shutil.copyfile(record_path, target)
    plot(record, corner)


def plot(record, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets = record["offsets_hz"]
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    axis.semilogx(offsets, record["free_dbc"], color="0.6", linestyle="--", label="free-running DCO")
    for name, values in record["sources_dbc"].items():
        axis.semilogx(offsets, values, label=f"{LABELS[name]}, {record['rj_ps'][name]:.2f} ps")
    axis.set_ylim(-170, -40)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Closed loop at {record['f0_hz'] / 1e9:.3f} GHz, {corner}, estimate from .noise and ISF",
                   fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(HERE / f"phase_noise_{corner}.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: phase_noise.py RUN/phase_noise.json CORNER")
    main(sys.argv[1], sys.argv[2])
