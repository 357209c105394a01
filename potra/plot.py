"""Wake waveform plot."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from potra.measure import MeasureError, columns, read_table

TRACES = ("en", "vref", "vout", "gate")
SPAN = 15e-6


def plot_wake(source, target):
    table = read_table(source)
    time, *traces = columns(table, ("time",) + TRACES, source)
    if time[-1] < SPAN:
        raise MeasureError(f"{source} ends before {SPAN * 1e6:g} us")
    shown = time <= SPAN

    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for name, trace in zip(TRACES, traces):
        axes.plot(time[shown] * 1e6, trace[shown], label=name)
    axes.set_xlim(0, SPAN * 1e6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m potra.plot wake.txt out.png", file=sys.stderr)
        return 2
    try:
        plot_wake(*arguments)
    except MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
