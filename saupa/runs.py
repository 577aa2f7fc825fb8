from pathlib import Path

from saupa.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]


def shown(path):
    """A path relative to the project's root where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def case_folder(out, bench):
    """The one case folder that signoff sim left for bench under its --out folder."""
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        raise MeasurementError(f"{shown(folder)}: no such folder, so {bench} was not run there")
    cases = sorted(path for path in folder.iterdir() if path.is_dir())
    if len(cases) != 1:
        names = ", ".join(path.name for path in cases) or "none"
        raise MeasurementError(f"{shown(folder)}: one case folder expected, found {names}")
    return cases[0]
