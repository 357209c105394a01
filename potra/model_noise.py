"""Output noise split by source at each corner."""

import sys
from pathlib import Path

from potra.measure import MeasureError
from potra.model_bench import compare

CORNERS = ("tt", "ss_cold", "ff_hot")
COLUMNS = (
    ("noise_reference_uvrms", "Reference"),
    ("noise_amplifier_uvrms", "Amplifier"),
    ("noise_divider_uvrms", "Divider"),
    ("noise_uvrms", "Model total"),
    ("circuit_noise_uvrms", "Circuit"),
)


def split(runs):
    result = {}
    for corner in CORNERS:
        folder = Path(runs) / corner
        if not folder.is_dir():
            raise MeasureError(f"{folder}: no model run")
        print(f"reading {folder}")
        result[corner] = compare(folder)
    return result


def table(figures, run):
    lines = [
        f".. Written by potra/model_noise.py ({run}).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        *[f"     - {title} (uVrms)" for _, title in COLUMNS],
    ]
    for corner, values in figures.items():
        lines.append(f"   * - {corner}")
        lines += [f"     - {values[name]:.0f}" for name, _ in COLUMNS]
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m potra.model_noise MODEL_RUNS OUT RUN", file=sys.stderr)
        return 2
    runs, target, run = arguments
    try:
        text = table(split(runs), run)
    except MeasureError as error:
        print(f"model_noise: {error}", file=sys.stderr)
        return 1
    Path(target).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
