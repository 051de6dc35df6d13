# ==============================================================================
# thd_amplitude.py : THD against input amplitude, transistors and model
# ==============================================================================
# Usage: thd_amplitude.py CURVES_FOLDER OUTPUT_PNG, from records/curves.mk.
# Reads thd_amplitude.dat and model_thd.dat, which records/curves.tcl writes.

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

THD_LIMIT_DB = -40.0


def read_rows(path, width):
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != width:
            sys.exit(f"thd_amplitude: {len(words)} words, not {width}, in {path}: {line}")
        rows.append(words)
    if not rows:
        sys.exit(f"thd_amplitude: no points in {path}")
    return rows


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: thd_amplitude.py CURVES_FOLDER OUTPUT_PNG")
    folder, output = Path(sys.argv[1]), sys.argv[2]

    transistor = {}
    for corner, vpp, thd, _gain in read_rows(folder / "thd_amplitude.dat", 4):
        transistor.setdefault(corner, []).append((float(vpp), float(thd)))
    model = [(float(vpp), float(thd)) for vpp, thd, _gain in read_rows(folder / "model_thd.dat", 3)]

    # Curve styles
    styles = {
        "tt": dict(marker="o", linestyle="-", color="tab:blue",
                   label="transistors, tt (1.0 V, 27 C)"),
        "fast": dict(marker="s", linestyle="--", color="tab:red",
                     label="transistors, fast (ff, 1.1 V, 70 C)"),
    }
    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    for corner, points in transistor.items():
        points.sort()
        axes.plot([p[0] for p in points], [p[1] for p in points], markersize=5,
                  **styles.get(corner, dict(marker="x", linestyle="-", label=corner)))
    model.sort()
    # The model lies on the tt curve from 100 to 400 mVpp, so it is drawn on
    # top with open markers.
    axes.plot([p[0] for p in model], [p[1] for p in model], marker="^", linestyle=":",
              color="tab:green", markersize=8, markerfacecolor="none", zorder=3,
              label="model, tt fit")
    axes.axhline(THD_LIMIT_DB, color="black", linewidth=0.8)
    axes.text(22, THD_LIMIT_DB + 1.5, "limit at 200 mVpp, -40 dB", fontsize=8)

    # Axes that hold every curve
    vpp_all = [p[0] for points in transistor.values() for p in points] + [p[0] for p in model]
    thd_all = [p[1] for points in transistor.values() for p in points] + [p[1] for p in model]
    axes.set_xscale("log")
    axes.set_xlim(0.8 * min(vpp_all), 1.25 * max(vpp_all))
    axes.set_ylim(10 * (min(thd_all) // 10) - 5, max(0.0, 10 * (max(thd_all) // 10) + 10))
    axes.set_xlabel("input amplitude (mVpp, differential)")
    axes.set_ylabel("THD, harmonics 2 to 5 (dB)")
    axes.set_title("THD against amplitude, one unit, 1 kHz", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": "doc/plots/thd_amplitude.py"})


if __name__ == "__main__":
    main()
