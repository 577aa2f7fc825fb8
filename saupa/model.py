import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from saupa.measure import MeasurementError
from saupa.measure import p1db as compression_point

COLUMNS = ("input_mw", "gain_db", "phase_deg", "supply_ma")
TWO_TONE_POINTS = 256


class ModelError(ValueError):
    pass


@dataclass
class Table:
    """AM-AM, AM-PM and supply current against available input power, from zero drive upward."""
    input_mw: np.ndarray
    gain_db: np.ndarray
    phase_deg: np.ndarray
    supply_ma: np.ndarray
    comments: list = field(default_factory=list)

    def __post_init__(self):
        for name in COLUMNS:
            setattr(self, name, np.asarray(getattr(self, name), float))
        lengths = {getattr(self, name).shape for name in COLUMNS}
        if len(lengths) != 1 or self.input_mw.ndim != 1:
            raise ModelError("the table's columns differ in length")
        if self.input_mw.size < 3:
            raise ModelError(f"the table has {self.input_mw.size} rows, at least 3 are needed")
        if not all(np.all(np.isfinite(getattr(self, name))) for name in COLUMNS):
            raise ModelError("the table holds a value that is not finite")
        if self.input_mw[0] != 0:
            raise ModelError(f"the table starts at {self.input_mw[0]:.4g} mW, not at zero drive")
        if np.any(np.diff(self.input_mw) <= 0):
            raise ModelError("the table's input power does not rise row by row")
        if np.any(self.supply_ma < 0):
            raise ModelError("the table holds a negative supply current")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such table")

    comments, rows, header = [], [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            comments.append(line[1:].strip())
            continue
        if header is None:
            header = tuple(word.strip() for word in line.split(","))
            if header != COLUMNS:
                raise ModelError(f"{path}:{number}: header {line.strip()!r}, {','.join(COLUMNS)!r} expected")
            continue
        words = line.split(",")
        if len(words) != len(COLUMNS):
            raise ModelError(f"{path}:{number}: {len(words)} columns where {len(COLUMNS)} are expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ModelError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None

    if header is None:
        raise ModelError(f"{path}: no header line")
    try:
        return Table(*np.array(rows, float).reshape(-1, len(COLUMNS)).T, comments=comments)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def write_table(path, table, comments=()):
    lines = [f"# {line}" for line in comments]
    lines.append(",".join(COLUMNS))
    for row in zip(table.input_mw, table.gain_db, table.phase_deg, table.supply_ma):
        lines.append("{:.6e},{:.4f},{:.3f},{:.3f}".format(*row))
    Path(path).write_text("\n".join(lines) + "\n")


def dbm_to_mw(dbm):
    return 10 ** (np.asarray(dbm, float) / 10)


class Amplifier:
    """y = G(|x|) exp(j Phi(|x|)) x, with x and y in sqrt(mW).

    G, Phi and the supply current are monotone cubic interpolants in |x|^2, smooth through every row and
    exact for a gain linear in power; an input past the last row is an error."""

    def __init__(self, table):
        self.table = table
        power = table.input_mw
        self.gain = PchipInterpolator(power, 10 ** (table.gain_db / 20))
        self.phase = PchipInterpolator(power, np.unwrap(np.radians(table.phase_deg)))
        self.supply = PchipInterpolator(power, table.supply_ma)
        self.max_input_mw = float(power[-1])
        self.max_input_dbm = 10 * math.log10(self.max_input_mw)

    def inside(self, power):
        power = np.asarray(power, float)
        if np.any(power > self.max_input_mw * (1 + 1e-9)):
            beyond = 10 * math.log10(float(np.max(power)))
            raise ModelError(f"an input of {beyond:.2f} dBm is beyond the table, which ends at {self.max_input_dbm:.2f} dBm")
        return power

    def __call__(self, x):
        x = np.asarray(x, complex)
        power = self.inside(np.abs(x) ** 2)
        return self.gain(power) * np.exp(1j * self.phase(power)) * x

    def gain_db(self, pin_dbm):
        return 20 * np.log10(self.gain(self.inside(dbm_to_mw(pin_dbm))))

    def phase_deg(self, pin_dbm):
        return np.degrees(self.phase(self.inside(dbm_to_mw(pin_dbm))))

    def supply_ma(self, pin_dbm):
        return self.supply(self.inside(dbm_to_mw(pin_dbm)))


def p1db(amplifier, reference_dbm=-4.0, step_db=0.01):
    """Input and output P1dB of a single tone, against the gain at the reference drive."""
    pin = np.arange(reference_dbm, amplifier.max_input_dbm + step_db / 2, step_db)
    pin = pin[pin <= amplifier.max_input_dbm]
    try:
        return compression_point(pin, pin + amplifier.gain_db(pin))
    except MeasurementError as error:
        raise ModelError(f"model P1dB: {error}") from None


def two_tone_products(amplifier, tone_in_dbm, points=TWO_TONE_POINTS):
    """Complex amplitudes in sqrt(mW) of the upper output tone and the upper third-order product, for two equal
    input tones in phase at the centre of the period."""
    amplitude = math.sqrt(dbm_to_mw(tone_in_dbm))
    angle = 2 * np.pi * np.arange(points) / points
    x = amplitude * (np.exp(-1j * angle) + np.exp(1j * angle))
    spectrum = np.fft.fft(amplifier(x)) / points
    return spectrum[1], spectrum[3], spectrum[-1], spectrum[-3]


def two_tone(amplifier, tone_in_dbm):
    """Output power of one tone and IM3 in dBc, the worse of the two sides."""
    upper, upper_im3, lower, lower_im3 = two_tone_products(amplifier, tone_in_dbm)
    tone = min(abs(upper), abs(lower)) ** 2
    im3 = max(abs(upper_im3), abs(lower_im3)) ** 2
    return 10 * math.log10(tone), 10 * math.log10(im3 / tone)


def im3_at_backoff(amplifier, backoff_db=6.0, reference_dbm=-4.0):
    """IM3 of the two-tone drive whose total output power is backoff_db under the single-tone output P1dB."""
    _, pout_1db, _ = p1db(amplifier, reference_dbm)
    target = pout_1db - backoff_db

    def excess(tone_in_dbm):
        tone_out, _ = two_tone(amplifier, tone_in_dbm)
        return tone_out + 10 * math.log10(2) - target

    # the envelope peaks at twice a tone's amplitude, 6 dB over a tone's power
    highest = amplifier.max_input_dbm - 20 * math.log10(2)
    lowest = reference_dbm - 30
    if excess(highest) < 0 or excess(lowest) > 0:
        raise ModelError(f"no two-tone drive inside the table gives {target:.2f} dBm of total output power")
    tone_in = brentq(excess, lowest, highest, xtol=1e-6)
    tone_out, im3 = two_tone(amplifier, tone_in)
    return {"im3_dbc": im3, "tone_out_dbm": tone_out, "total_out_dbm": tone_out + 10 * math.log10(2),
            "tone_in_dbm": tone_in, "p1db_dbm": pout_1db}
