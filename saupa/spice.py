import re
import subprocess
from pathlib import Path

import numpy as np

from saupa.measure import MeasurementError

TRANSISTORS = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv", "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}


def read_raw(path, wanted=None):
    """Vectors of the first plot of an ngspice binary raw file, keyed by lower-case name: those in wanted, or all."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such raw file")
    with path.open("rb") as stream:
        head = stream.read(1 << 20)
    marker = head.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: not a binary raw file")

    header = head[:marker].decode("latin-1").splitlines()
    fields = {line.split(":", 1)[0].strip().lower(): line.split(":", 1)[1].strip() for line in header if ":" in line}
    if "real" not in fields.get("flags", ""):
        raise MeasurementError(f"{path}: only real data is read, not flags {fields.get('flags')!r}")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: the header gives no variable or point count") from None

    start = header.index("Variables:") + 1
    names = [line.split()[1].lower() for line in header[start:start + count]]
    if len(names) != count:
        raise MeasurementError(f"{path}: {len(names)} variables listed, {count} announced")
    wanted = names if wanted is None else [name.lower() for name in wanted]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise MeasurementError(f"{path}: not saved: {', '.join(missing[:5])}")

    offset = marker + len(b"Binary:\n")
    if (path.stat().st_size - offset) // 8 < count * points:
        raise MeasurementError(f"{path}: fewer than the {points} points announced, the file is truncated")
    table = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, count))
    vectors = {}
    for name in wanted:
        vectors[name] = np.array(table[:, names.index(name)])
        if not np.all(np.isfinite(vectors[name])):
            raise MeasurementError(f"{path}: {name} holds a value that is not finite")
    return vectors


def statements(text):
    """Lines of a SPICE netlist with continuations joined and comments dropped, in lower case."""
    lines = []
    for line in text.lower().splitlines():
        line = re.split(r"\s[;$]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def transistors(text, top="x"):
    """Every kit MOS device reached from the top level of a netlist, as (name, kind, d, g, s, b) with ngspice's
    flattened node names. The control section is ignored."""
    cells, top_lines, current = {}, [], None
    in_control = False
    for line in statements(text):
        word = line.split()[0]
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word == ".subckt":
            parts = [part for part in line.split()[1:] if "=" not in part]
            current = parts[0]
            cells[current] = (parts[1:], [])
        elif word == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(line)
        else:
            top_lines.append(line)

    found = []

    def walk(lines, prefix, nets):
        for line in lines:
            if not line.startswith("x"):
                continue
            words = [word for word in line.split() if "=" not in word]
            name, nodes, cell = words[0], words[1:-1], words[-1]
            nodes = [nets.get(node, node if node in ("0", "gnd") else prefix + node) for node in nodes]
            if cell in TRANSISTORS:
                found.append((prefix + name, TRANSISTORS[cell], *nodes[:4]))
            elif cell in cells:
                ports, body = cells[cell]
                if len(ports) != len(nodes):
                    raise MeasurementError(f"{prefix + name}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
                walk(body, f"{prefix}{name}.", dict(zip(ports, nodes)))

    walk(top_lines, "", {})
    return found


def terminals(devices):
    """The vector names of the nodes that the devices' drains, gates and sources sit on."""
    return sorted({f"v({node})" for device in devices for node in device[2:5] if node not in ("0", "gnd")})


def peak_stress(vectors, devices, mask):
    """Worst peak |Vgs|, |Vgd| and |Vds| of each kind of device over the samples in mask, with the device."""
    def voltage(node):
        if node in ("0", "gnd"):
            return 0.0
        if f"v({node})" not in vectors:
            raise MeasurementError(f"node {node} was not saved")
        return vectors[f"v({node})"][mask]

    worst = {}
    for name, kind, drain, gate, source, _ in devices:
        d, g, s = voltage(drain), voltage(gate), voltage(source)
        for pair, value in (("vgs", g - s), ("vgd", g - d), ("vds", d - s)):
            peak = float(np.max(np.abs(value)))
            key = f"{kind}_{pair}"
            if key not in worst or peak > worst[key][0]:
                worst[key] = (peak, name)
    return worst


OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def kit_osdi(header):
    """The kit's folder of compiled OSDI models, from the model path in a signoff header."""
    text = Path(header).read_text()
    match = re.search(r"(\S+/libs\.tech/ngspice)/models/", text)
    if not match:
        raise MeasurementError(f"{header}: no kit model path")
    return Path(match.group(1)) / "osdi"


def write_spiceinit(folder, header):
    """A .spiceinit in folder that loads the kit's OSDI models and keeps ngspice on one thread."""
    osdi = kit_osdi(header)
    missing = [name for name in OSDI_MODELS if not (osdi / name).is_file()]
    if missing:
        raise MeasurementError(f"{osdi}: no {', '.join(missing)}")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi / name}" for name in OSDI_MODELS]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(deck, timeout=3600):
    """Run a deck in batch mode in its own folder and return its log. A non-zero exit, a time-out, an error or a
    timestep failure in the log raises."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with log.open("w") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise MeasurementError(f"ngspice ran over {timeout} s on {deck}") from None
        except OSError as error:
            raise MeasurementError(f"ngspice did not start: {error}") from None
    text = log.read_text(errors="replace")
    found = re.search(r"(?im)^.*(\berror\b|too small).*$", text)
    if found:
        raise MeasurementError(f"ngspice on {deck.name}: {found.group(0).strip()[:120]} (see {log})")
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode} on {deck.name} (see {log})")
    return text
