# ----------------------------------------------------------------------------
# plot_alias.py -- alias rejection at each corner, datasheet figure
# ----------------------------------------------------------------------------
"""Usage: python3 doc/plots/plot_alias.py VALUES_CSV PNG

VALUES_CSV is spec/values.csv of a `signoff run signoff/rhitap.toml`.
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from rhitap.response import ideal

LIMIT_DB = 40


def ideal_rejection_db():
    """(1 + z^-1 + z^-2)^2 with the window's sinc, 0.5 MHz over its alias."""
    return 20 * np.log10(ideal(0.5e6) / ideal(11.5e6))


def read_rows(path):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or "row" not in rows[0]:
        raise SystemExit(f"{path}: not a signoff values table")
    return rows


def main(path, png):
    rows = read_rows(path)
    corners = {}
    for row in rows:
        if row["row"] in ("alias_rejection", "alias_rejection_mismatch", "model_alias"):
            label = row["where"] if row["row"] != "model_alias" else f"model {row['where']}"
            corners[label] = float(row["value"])
    if not any(label in corners for label in ("tt", "ss_cold", "ff_hot")):
        raise SystemExit(f"{path}: no alias_rejection figures")
    labels = list(corners)
    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    colours = ["tab:green" if label.startswith("model") else
               "tab:orange" if "sample" in label else "tab:blue" for label in labels]
    axes.bar(range(len(labels)), [corners[label] for label in labels], color=colours)
    axes.axhline(LIMIT_DB, color="red", linestyle="--", label="limit, 40 dB")
    axes.axhline(ideal_rejection_db(), color="black", linestyle=":",
                 label=f"ideal, {ideal_rejection_db():.1f} dB")
    axes.set_xticks(range(len(labels)))
    axes.set_xticklabels([label.replace("tt sample ", "mc ") for label in labels], fontsize=8, rotation=30)
    axes.set_ylim(30, 56)
    axes.set_ylabel("alias rejection (dB)")
    axes.set_title("0.5 MHz over its 11.5 MHz alias, extracted array")
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
