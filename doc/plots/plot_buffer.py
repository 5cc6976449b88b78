# ----------------------------------------------------------------------------
# plot_buffer.py -- buffer step into the ADC capacitor, datasheet figure
# ----------------------------------------------------------------------------
"""Usage: python3 doc/plots/plot_buffer.py RUN_FOLDER PNG

RUN_FOLDER is the buffer bench's run folder of `signoff sim`, which holds
step.txt (for example /tmp/buffer/spec/buffer/ss_cold).
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from rhitap.waveform import column, read_table

# Read gate B closes at 101.75 ns, the ADC samples 2.5 windows after the edge
READ_NS   = 101.75
SAMPLE_NS = 99.5 + 2.5e9 / 36e6


def main(folder, png):
    table = read_table(Path(folder) / "step.txt")
    time_ns = column(table, "time") * 1e9
    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    axes.plot(time_ns, column(table, "v(adcp_lo)"), label="ADC capacitor, P side")
    axes.plot(time_ns, column(table, "v(adcn_lo)"), label="ADC capacitor, N side")
    axes.axvline(READ_NS, color="grey", linestyle=":", label="pair B read gate on")
    axes.axvline(SAMPLE_NS, color="black", linestyle="--", label="SAMPLE falls")
    axes.set_xlim(80, 200)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("Buffer step into 1 pF at ss_cold, pair at 0.75 V (schematic)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="center right")
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
