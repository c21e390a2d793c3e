import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WAVEFORMS = ROOT / "build" / "demo" / "spec" / "system" / "tt" / "waveforms.txt"
OUTPUT = ROOT / "build" / "demo.png"

SIGNALS = ["v(vdd)", "v(rst_n)", "v(por_n)", "v(cmp_out)", "v(done)"]
LABELS = ["rail vdd", "rst_n", "por_n", "cmp_out", "done"]

# the steps of benches/system.sp, in us, with the label drawn over each
STEPS = [
    (0, 50, "power-up,\ncode 00000"),
    (50, 106, "trim search\nat 1.50 V"),
    (106, 117, "rail\n1.80 V"),
    (117, 135, "en off\nand on"),
    (135, 145, "ripple"),
    (145, 157, "dip"),
    (157, 175, "power\ncycle"),
    (175, 216, "release,\nstored code"),
    (216, 250, "falling\ntrip"),
]


class WaveformError(RuntimeError):
    pass


def parse_waveforms(text, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise WaveformError("the waveform file is empty")
    header = ["time"] + list(names)
    if lines[0] != header:
        raise WaveformError(f"the columns are {' '.join(lines[0])}, not {' '.join(header)}")

    columns = [[] for _ in header]
    for number, cells in enumerate(lines[1:], start=2):
        if len(cells) != len(header):
            raise WaveformError(f"line {number} has {len(cells)} values, not {len(header)}")
        try:
            values = [float(cell) for cell in cells]
        except ValueError:
            raise WaveformError(f"line {number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"line {number} holds a value that is not finite")
        for column, value in zip(columns, values):
            column.append(value)

    time = columns[0]
    if len(time) < 2:
        raise WaveformError(f"the waveform has {len(time)} points")
    if time[0] != 0:
        raise WaveformError(f"the waveform starts at {time[0]} s, not at 0")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError("time does not increase")
    return dict(zip(header, columns))


def read_waveforms(path, names):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WaveformError(f"the waveforms {path} could not be read: {error.strerror}") from None
    return parse_waveforms(text, names)


def draw(waves, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from pictures import save_png

    time = [t * 1e6 for t in waves["time"]]
    figure, panels = pyplot.subplots(len(SIGNALS), 1, sharex=True, figsize=(10, 7.5), dpi=100)
    for panel, name, label in zip(panels, SIGNALS, LABELS):
        for index, (start, stop, _) in enumerate(STEPS):
            if index % 2:
                panel.axvspan(start, stop, color="0.94", linewidth=0)
        panel.plot(time, waves[name], color="tab:blue", linewidth=0.8)
        panel.set_ylabel(f"{label} (V)", fontsize=9)
        panel.set_ylim(-0.15, 2.1)
        panel.set_yticks([0, 1, 2])
        panel.tick_params(labelsize=8)
        panel.grid(True, axis="y", color="0.9")

    top = panels[0]
    for start, stop, text in STEPS:
        top.text(0.5 * (start + stop), 2.2, text, ha="center", va="bottom", fontsize=8)
    panels[-1].set_xlim(0, time[-1])
    panels[-1].set_xlabel("Time (us)")
    figure.suptitle("lagrailwatch whole-circuit sequence, system bench at tt with vref at 0.600 V "
                    "(extracted core)", fontsize=11)
    figure.tight_layout(rect=(0, 0, 1, 0.99))

    save_png(figure, path)


def main():
    try:
        waves = read_waveforms(WAVEFORMS, SIGNALS)
    except WaveformError as error:
        print(f"demo: {error}", file=sys.stderr)
        return 1
    draw(waves, OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)} from {len(waves['time'])} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
