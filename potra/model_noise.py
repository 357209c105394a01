"""Output noise split by source at each corner."""

import sys
from pathlib import Path

from potra.measure import MeasureError
from potra.records import list_table, model_runs
COLUMNS = (
    ("noise_reference_uvrms", "Reference"),
    ("noise_amplifier_uvrms", "Amplifier"),
    ("noise_divider_uvrms", "Divider"),
    ("noise_uvrms", "Model total"),
    ("circuit_noise_uvrms", "Circuit"),
)


def table(figures, run):
    header = ["Corner", *[f"{title} (uVrms)" for _, title in COLUMNS]]
    rows = [[corner, *[f"{values[name]:.0f}" for name, _ in COLUMNS]] for corner, values in figures.items()]
    return list_table(f"Written by potra/model_noise.py ({run}).", header, rows)


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m potra.model_noise MODEL_RUNS OUT RUN", file=sys.stderr)
        return 2
    runs, target, run = arguments
    try:
        text = table(model_runs(runs), run)
    except MeasureError as error:
        print(f"model_noise: {error}", file=sys.stderr)
        return 1
    Path(target).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
