# ------------------------------------------------------------------
# plots.py   Datasheet curves from the typical bench runs
# ------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from coeda.lin import curves  # noqa: E402
from coeda.readers import read_columns  # noqa: E402

OUT = Path("out")
PLOTS = Path("doc/plots")
LSB_MV = 600 / 272


def waveform(path):
    """Columns of an ngspice wrdata file: time, value."""
    times, values = [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            sys.exit(f"plots.py: {path}: expected two columns, got {line!r}")
        times.append(float(fields[0]))
        values.append(float(fields[1]))
    if not times:
        sys.exit(f"plots.py: {path} holds no samples")
    return times, values


def figure(title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.3)
    return fig, axes


def save(fig, name):
    fig.tight_layout()
    fig.savefig(PLOTS / name)
    plt.close(fig)


def linearity():
    levels = read_columns(OUT / "sweep_tt.csv", "code", "out_v", 256)
    _, inl, dnl = curves(levels)
    codes = range(256)

    fig, axes = figure("INL and DNL, tt, schematic", "code", "error (LSB)")
    axes.plot(codes, inl, label="INL", linewidth=1)
    axes.plot(codes, dnl, label="DNL", linewidth=1)
    axes.legend(fontsize=8)
    save(fig, "linearity_tt.png")


def wakeup():
    times, values = waveform(OUT / "wakeup_tt.txt")
    # PD falls at 28.003 us in the wakeup bench; like the bench, the final
    # level is the mean of OUT from 37 us to 38 us.
    release = 28.003e-6
    window = [value for time, value in zip(times, values) if 37e-6 <= time <= 38e-6]
    if not window:
        sys.exit("plots.py: wakeup_tt.txt holds no samples from 37 us to 38 us")
    final = sum(window) / len(window)

    fig, axes = figure("Wake-up at code 128, tt, schematic", "time after PD falls (us)", "OUT (V)")
    axes.plot([(time - release) * 1e6 for time in times], values, linewidth=1)
    for edge in (-0.5, 0.5):
        axes.axhline(final + edge * LSB_MV / 1000, color="grey", linewidth=0.5)
    axes.set_xlim(-0.5, 2.0)
    save(fig, "wakeup_tt.png")


def step():
    times, values = waveform(OUT / "step_tt.txt")

    fig, axes = figure("Full-scale steps, tt, schematic", "time (us)", "OUT (V)")
    axes.plot([time * 1e6 for time in times], values, linewidth=1)
    save(fig, "step_tt.png")


if __name__ == "__main__":
    PLOTS.mkdir(parents=True, exist_ok=True)
    linearity()
    wakeup()
    step()
