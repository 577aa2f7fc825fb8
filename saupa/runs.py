import math
import re
from pathlib import Path

from saupa.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)$")
# case folders of rows that set a package parameter, which a corner name such as ss_bcs cannot hold
PACKAGE_VARIANT = re.compile(r"_(kbus|lground)_")


def shown(path):
    """A path relative to the project's root where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def case_folder(out, bench):
    """The one case folder that signoff sim left for bench under its --out folder, at the stated package.

    Rows that set a package parameter (kbus, lground) leave case folders of their own beside it, named
    after the parameters, and those are passed over.
    """
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        raise MeasurementError(f"{shown(folder)}: no such folder, so {bench} was not run there")
    cases = sorted(path for path in folder.iterdir() if path.is_dir() and not PACKAGE_VARIANT.search(path.name))
    if len(cases) != 1:
        names = ", ".join(path.name for path in cases) or "none"
        raise MeasurementError(f"{shown(folder)}: one case folder expected, found {names}")
    return cases[0]


def log_figures(path):
    """The "name = number" lines of a bench's log; a figure that is not a finite number raises."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{shown(path)}: no such log")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = float("nan")
            if not math.isfinite(value):
                raise MeasurementError(f"{shown(path)}: {match.group(1)} is not a finite number")
            figures[match.group(1)] = value
    return figures


def rst_table(title, heads, rows):
    """Lines of a reStructuredText simple table, indented under its table directive."""
    widths = [max(len(head), *(len(row[index]) for row in rows)) for index, head in enumerate(heads)]
    rule = "   " + "  ".join("=" * width for width in widths)

    def line(cells):
        return "   " + "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [f".. table:: {title}", "", rule, line(heads), rule] + [line(row) for row in rows] + [rule, ""]
