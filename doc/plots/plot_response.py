# ----------------------------------------------------------------------------
# plot_response.py -- model response against the ideal, datasheet figure
# ----------------------------------------------------------------------------
"""Usage: python3 doc/plots/plot_response.py RUN_FOLDER PNG

RUN_FOLDER is the model bench's run folder of `signoff sim`, which holds
model_response.txt (for example /tmp/model/spec/model/tt).
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COLUMNS = ("frequency_hz", "model_db", "ideal_db", "departure_db")


def read_response(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != len(COLUMNS) or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise SystemExit(f"{path}: expected rows of {' '.join(COLUMNS)}")
    return dict(zip(COLUMNS, table.T))


def main(folder, png):
    response = read_response(Path(folder) / "model_response.txt")
    frequency_mhz = response["frequency_hz"] / 1e6
    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    axes.plot(frequency_mhz, response["ideal_db"], color="black", linestyle=":",
              label="(1 + z^-1 + z^-2)^2 with the window's sinc")
    axes.plot(frequency_mhz, response["model_db"], marker=".", markersize=3, linewidth=1,
              label="model, parameters from block runs at tt")
    for zero in (12, 24, 36):
        axes.axvline(zero, color="grey", linewidth=0.5)
    axes.set_xlim(0, frequency_mhz.max())
    axes.set_ylim(-80, 5)
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("response (dB)")
    axes.set_title("Response before decimation, model at tt (extracted array)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
