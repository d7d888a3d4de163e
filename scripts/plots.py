# ------------------------------------------------------------------
# plots.py   Datasheet curves from the typical bench runs
# ------------------------------------------------------------------

import csv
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
CORNERS = ("tt", "ss", "ff")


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


def panels(title, top_label, bottom_label, xlabel):
    """Two stacked plots on one x axis."""
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 4.2), dpi=100, sharex=True)
    top.set_title(title, fontsize=10)
    top.set_ylabel(top_label)
    bottom.set_ylabel(bottom_label)
    bottom.set_xlabel(xlabel)
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    return fig, top, bottom


def save(fig, name):
    fig.tight_layout()
    fig.savefig(PLOTS / name)
    plt.close(fig)


def linearity():
    fig, inl_axes, dnl_axes = panels("INL and DNL, endpoint fit, extracted core", "INL (LSB)", "DNL (LSB)", "code")
    for corner in CORNERS:
        levels = read_columns(OUT / f"sweep_{corner}.csv", "code", "out_v", 256)
        _, inl, dnl = curves(levels)
        inl_axes.plot(range(256), inl, label=corner, linewidth=0.8)
        dnl_axes.plot(range(256), dnl, label=corner, linewidth=0.8)
    inl_axes.legend(fontsize=8, ncol=3)
    save(fig, "linearity.png")


def settled(times, values, start, stop, name):
    window = [value for time, value in zip(times, values) if start <= time <= stop]
    if not window:
        sys.exit(f"plots.py: {name} holds no samples from {start * 1e6:g} us to {stop * 1e6:g} us")
    return sum(window) / len(window)


def wakeup():
    # Release times and settling windows as in the wakeup and wakezero benches
    runs = [("wakeup_tt.txt", "code 128", 25.003e-6, 31e-6, 32e-6),
            ("wakezero_tt.txt", "code 0", 18.003e-6, 23e-6, 24e-6)]

    fig, axes = figure("Wake-up, tt", "time after PD falls (us)", "OUT - final (LSB)")
    for name, label, release, start, stop in runs:
        times, values = waveform(OUT / name)
        final = settled(times, values, start, stop, name)
        axes.plot([(time - release) * 1e6 for time in times],
                  [(value - final) * 1000 / LSB_MV for value in values], label=label, linewidth=1)
    for edge in (-0.5, 0.5):
        axes.axhline(edge, color="grey", linewidth=0.5)
    axes.set_xlim(-0.5, 2.0)
    axes.set_ylim(-140, 10)
    axes.legend(fontsize=8)
    save(fig, "wakeup_tt.png")


def step():
    times, values = waveform(OUT / "step_tt.txt")

    fig, axes = figure("Full-scale steps into 2 pF, tt", "time (us)", "OUT (V)")
    axes.plot([time * 1e6 for time in times], values, linewidth=1)
    save(fig, "step_tt.png")


def loop_gain():
    rows = []
    for line in (OUT / "stability_tt.txt").read_text().splitlines():
        fields = line.split()
        if len(fields) != 8:
            sys.exit(f"plots.py: stability_tt.txt: expected eight columns, got {line!r}")
        rows.append([float(field) for field in fields])
    if not rows:
        sys.exit("plots.py: stability_tt.txt holds no points")
    frequency = [row[0] for row in rows]

    fig, gain_axes, phase_axes = panels("Buffer loop gain at INP = 0.48 V, tt", "gain (dB)", "phase (deg)",
                                        "frequency (Hz)")
    gain_axes.semilogx(frequency, [row[1] for row in rows], label="2 pF", linewidth=1)
    gain_axes.semilogx(frequency, [row[5] for row in rows], label="2 pF and tester", linewidth=1)
    phase_axes.semilogx(frequency, [row[3] for row in rows], linewidth=1)
    phase_axes.semilogx(frequency, [row[7] for row in rows], linewidth=1)
    gain_axes.axhline(0, color="grey", linewidth=0.5)
    gain_axes.legend(fontsize=8)
    save(fig, "loop_gain_tt.png")


def testmode():
    codes, errors = [], []
    with open(OUT / "testmode_tt.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            codes.append(int(row["code"]))
            errors.append((float(row["atest_v"]) - float(row["dc_v"])) * 1000 / LSB_MV)
    if len(codes) != 256:
        sys.exit(f"plots.py: testmode_tt.csv holds {len(codes)} codes, not 256")

    fig, axes = figure("Test mode at 1 MHz, ATEST against DC, tt", "code", "error (LSB)")
    axes.plot(codes, errors, linewidth=1)
    for edge in (-1, 1):
        axes.axhline(edge, color="grey", linewidth=0.5)
    save(fig, "testmode_tt.png")


def linearity12():
    fig, inl_axes, dnl_axes = panels("coeda12 INL12 and DNL12, endpoint fit, 1 ohm feeds",
                                     "INL (LSB12)", "DNL (LSB12)", "code")
    for corner in CORNERS:
        levels = read_columns(OUT / f"sweep12_{corner}.csv", "code", "out_v", 4096)
        _, inl, dnl = curves(levels)
        inl_axes.plot(range(4096), inl, label=corner, linewidth=0.6)
        dnl_axes.plot(range(4096), dnl, label=corner, linewidth=0.6)
    inl_axes.legend(fontsize=8, ncol=3)
    save(fig, "coeda12_linearity.png")


def carry12():
    # The step12 bench registers 2048 after 2047 at 25 us
    edge = 25e-6
    times, values = waveform(OUT / "step12_tt.txt")
    final = settled(times, values, 29e-6, 29.9e-6, "step12_tt.txt")
    window = [(time, value) for time, value in zip(times, values) if edge - 0.5e-6 <= time <= edge + 2.5e-6]
    fig, axes = figure("coeda12 carry from 2047 to 2048, tt", "time after the edge (us)", "OUT - final (mV)")
    axes.plot([(time - edge) * 1e6 for time, _ in window], [(value - final) * 1e3 for _, value in window],
              linewidth=1)
    save(fig, "coeda12_carry_tt.png")


if __name__ == "__main__":
    PLOTS.mkdir(parents=True, exist_ok=True)
    if sys.argv[1:] == ["--bits", "12"]:
        linearity12()
        carry12()
        sys.exit()
    if sys.argv[1:]:
        sys.exit("usage: plots.py [--bits 12]")
    linearity()
    wakeup()
    step()
    loop_gain()
    testmode()
