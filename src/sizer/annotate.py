"""Back-annotation: the wiring capacitance and diffusion of the last extraction, carried into the
parametric netlist of the next sizing pass."""
from __future__ import annotations

import hashlib
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import netlists

# Nodes whose capacitance must come out of the extraction: V_top, V_ci, the cascode node X,
# SW1's node Y, both plates of C_az (the CI comparator's inputs) and T_ci
NODES = {"sa_ci_cell": ("VTOP", "VCI", "X", "Y", "AZL", "AZR", "TCI")}
MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
# signoff's extracted netlist of the last run, and of `signoff extract`
SIGNOFF = Path("build") / "signoff" / "column_adc" / "netlists"
GENERATOR = "sizer annotate (src/sizer/annotate.py)"
# a device's diffusion perimeter against 2 (w + extension), as the kit's generator draws one finger
PERIMETER_TOLERANCE = 1e-3


class AnnotateError(Exception):
    pass


@dataclass(frozen=True)
class Capacitor:
    a: str
    b: str
    farads: float


@dataclass(frozen=True)
class Device:
    model: str
    drain: str
    gate: str
    source: str
    body: str
    values: tuple[tuple[str, float], ...]

    def value(self, key: str) -> float | None:
        return dict(self.values).get(key)


@dataclass(frozen=True)
class Extraction:
    path: Path
    sha256: str
    cell: str
    ports: tuple[str, ...]
    capacitors: tuple[Capacitor, ...]
    devices: tuple[Device, ...]

    @property
    def name(self) -> str:
        """The include's name: the cell and the first 12 digits of the netlist's sha256."""
        return f"{self.cell}_pex_{self.sha256[:12]}"

    def nets(self) -> set[str]:
        found = {n for c in self.capacitors for n in (c.a, c.b)}
        found |= {n for d in self.devices for n in (d.drain, d.gate, d.source, d.body)}
        return found | set(self.ports)

    def total(self, node: str) -> float:
        """Capacitance of a node to every other net, in farads."""
        node = node.upper()
        return sum(c.farads for c in self.capacitors if node in (c.a, c.b))


def _number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise AnnotateError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise AnnotateError(f"{where}: '{text}' is not finite")
    return value


def _lines(text: str, label: str):
    """Logical lines with their line numbers; continuation lines are joined."""
    out: list[tuple[int, str]] = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not out:
                raise AnnotateError(f"{label}:{number}: continuation line with nothing before it")
            at, before = out[-1]
            out[-1] = (at, before + " " + stripped[1:].strip())
            continue
        out.append((number, stripped))
    return out


def read(path: Path, cell: str, nodes: tuple[str, ...] | None = None) -> Extraction:
    """Parse one extracted subcircuit: its capacitors and devices. A missing file, an unparsed
    line or a required node without capacitance is an error naming the file."""
    path = Path(path)
    label = str(path)
    try:
        raw = path.read_bytes()
    except OSError as e:
        raise AnnotateError(f"{label}: no extracted netlist ({e.strerror}); run signoff on the layout first") from None
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError:
        raise AnnotateError(f"{label}: not text") from None

    ports: tuple[str, ...] | None = None
    ended = False
    capacitors: list[Capacitor] = []
    devices: list[Device] = []
    for number, line in _lines(text, label):
        where = f"{label}:{number}"
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            if ports is not None:
                raise AnnotateError(f"{where}: a second .subckt; one extracted cell a file")
            if len(words) < 2 or words[1] != cell:
                raise AnnotateError(f"{where}: the subcircuit is {words[1] if len(words) > 1 else 'unnamed'}, not {cell}")
            ports = tuple(w.upper() for w in words[2:])
            continue
        if first == ".ends":
            if ports is None or ended:
                raise AnnotateError(f"{where}: .ends without its .subckt")
            ended = True
            continue
        if first == ".end":
            continue
        if ports is None or ended:
            raise AnnotateError(f"{where}: a line outside the subcircuit: {line}")
        if first.startswith("c"):
            if len(words) != 4:
                raise AnnotateError(f"{where}: a capacitor needs two nets and a value: {line}")
            farads = _number(words[3], where)
            if farads < 0:
                raise AnnotateError(f"{where}: negative capacitance {words[3]}")
            capacitors.append(Capacitor(words[1].upper(), words[2].upper(), farads))
            continue
        if first.startswith("x"):
            positional = [w for w in words[1:] if "=" not in w]
            values = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    values[key.lower()] = _number(value, f"{where}: {key}")
            model = positional[-1] if positional else ""
            if model in MOS:
                if len(positional) != 5:
                    raise AnnotateError(f"{where}: a MOS device needs four nets: {line}")
                missing = [k for k in ("w", "l", "ad", "as", "pd", "ps") if k not in values]
                if missing:
                    raise AnnotateError(f"{where}: {words[0]} has no {missing[0]}")
                d, g, s, b = (n.upper() for n in positional[:4])
                devices.append(Device(model, d, g, s, b, tuple(sorted(values.items()))))
            elif model.startswith("sky130_fd_pr__cap_mim"):
                if len(positional) != 3:
                    raise AnnotateError(f"{where}: a MIM capacitor needs two nets: {line}")
            else:
                raise AnnotateError(f"{where}: device model '{model}' is not one the annotation knows")
            continue
        raise AnnotateError(f"{where}: unparsed line: {line}")

    if ports is None:
        raise AnnotateError(f"{label}: no .subckt {cell}")
    if not ended:
        raise AnnotateError(f"{label}: .subckt {cell} is never closed")
    extraction = Extraction(path, hashlib.sha256(raw).hexdigest(), cell, ports, tuple(capacitors), tuple(devices))
    for node in nodes if nodes is not None else NODES.get(cell, ()):
        if extraction.total(node) <= 0:
            raise AnnotateError(f"{label}: node {node} has no capacitance in the extraction")
    return extraction


# Schematic devices, matched to the extracted ones by model and nets

INSTANCE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", re.IGNORECASE)
WIDTH = re.compile(r"\bw=\{(\w+)\}", re.IGNORECASE)


@dataclass(frozen=True)
class Diffusion:
    """Drain and source diffusion of one schematic device, as lengths past the gate (um): the
    area is the width times the length, the perimeter twice their sum."""
    instance: str
    drain: float
    source: float


def _subckt(text: str, cell: str, label: str) -> tuple[int, int]:
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\b", line.strip(), re.I)]
    if len(starts) != 1:
        raise AnnotateError(f"{label}: expected one .subckt {cell}, found {len(starts)}")
    ends = [i for i in range(starts[0], len(lines)) if re.match(rf"\.ends\b", lines[i].strip(), re.I)]
    if not ends:
        raise AnnotateError(f"{label}: .subckt {cell} is never closed")
    return starts[0], ends[0]


def diffusion(schematic: str, extraction: Extraction, label: str = "schematic") -> list[Diffusion]:
    """Each MOS instance of the schematic with its extracted diffusion lengths. Every schematic
    device must meet exactly one extracted device of the same model, gate, body and drain and
    source nets, and every extracted device one schematic device."""
    start, end = _subckt(schematic, extraction.cell, label)
    lines = schematic.splitlines()[start + 1:end]
    unused = list(extraction.devices)
    out: list[Diffusion] = []
    for line in lines:
        m = INSTANCE.match(line.strip())
        if not m or m.group(6) not in MOS:
            continue
        name, d, g, s, b = m.group(1), *(n.upper() for n in m.group(2, 3, 4, 5))
        found = [x for x in unused if x.model == m.group(6) and x.gate == g and x.body == b
                 and {x.drain, x.source} == {d, s}]
        if len(found) != 1:
            what = "no extracted device" if not found else f"{len(found)} extracted devices"
            raise AnnotateError(f"{extraction.path}: {what} for {name} "
                                f"({m.group(6)}, gate {g}, drain {d}, source {s}) of the schematic")
        device = found[0]
        unused.remove(device)
        w = device.value("w")
        lengths = {}
        for side, area, perimeter in (("d", "ad", "pd"), ("s", "as", "ps")):
            length = device.value(area) / w
            if abs(device.value(perimeter) - 2 * (w + length)) > PERIMETER_TOLERANCE:
                raise AnnotateError(f"{extraction.path}: {name}'s {perimeter} {device.value(perimeter):g} is not "
                                    f"2 (w + {area}/w); a device of several fingers does not scale with w")
            lengths[side] = length
        # the extraction may name drain and source the other way round
        if device.drain == d:
            out.append(Diffusion(name, lengths["d"], lengths["s"]))
        else:
            out.append(Diffusion(name, lengths["s"], lengths["d"]))
    if unused:
        u = unused[0]
        raise AnnotateError(f"{extraction.path}: the extracted {u.model} (gate {u.gate}, drain {u.drain}, "
                            f"source {u.source}) has no device in the schematic")
    return out


def schematic_nets(schematic: str, cell: str, label: str = "schematic") -> set[str]:
    start, end = _subckt(schematic, cell, label)
    lines = schematic.splitlines()
    nets = {w.upper() for w in lines[start].split()[2:]}
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        positional = [w for w in words[1:] if "=" not in w]
        nets |= {n.upper() for n in positional[:-1]}
    return nets


# Writing the annotation

def include_text(extraction: Extraction, root: Path | None = None) -> str:
    source = extraction.path
    if root is not None:
        try:
            source = extraction.path.resolve().relative_to(Path(root).resolve())
        except ValueError:
            pass
    lines = [
        f"* Generated file: do not edit. Written by {GENERATOR}",
        f"* from {source} (sha256 {extraction.sha256[:12]}): its wiring capacitance, net to net.",
    ]
    for node in NODES.get(extraction.cell, ()):
        lines.append(f"* {node}: {extraction.total(node) * 1e15:.3f} fF in all")
    for i, c in enumerate(extraction.capacitors):
        lines.append(f"Cpex{i} {c.a} {c.b} {c.farads:.6g}")
    return "\n".join(lines) + "\n"


def annotated(parametric: str, extraction: Extraction, include: Path, label: str = "parametric netlist") -> str:
    """The parametric netlist with the extraction's diffusion on each MOS device, scaled with its
    width parameter, and an .include of its wiring capacitance inside the subcircuit."""
    cell = extraction.cell
    nets = schematic_nets(parametric, cell, label)
    strangers = sorted(extraction.nets() - nets)
    if strangers:
        raise AnnotateError(f"{extraction.path}: net {strangers[0]} is not a net of the schematic {cell}")
    lengths = {d.instance.upper(): d for d in diffusion(parametric, extraction, label)}

    start, end = _subckt(parametric, cell, label)
    lines = parametric.splitlines()
    out = lines[:start + 1]
    for line in lines[start + 1:end]:
        m = INSTANCE.match(line.strip())
        if m and m.group(6) in MOS:
            if re.search(r"\b(ad|as|pd|ps)=", line, re.I):
                raise AnnotateError(f"{label}: {m.group(1)} already has its diffusion")
            width = WIDTH.search(line)
            if not width:
                raise AnnotateError(f"{label}: {m.group(1)} has no w={{parameter}} to scale its diffusion with")
            w, d = width.group(1), lengths[m.group(1).upper()]
            line = (f"{line} ad={{{d.drain:.4f}*{w}}} as={{{d.source:.4f}*{w}}} "
                    f"pd={{2*({w}+{d.drain:.4f})}} ps={{2*({w}+{d.source:.4f})}}")
        out.append(line)
    out.append(f".include {Path(include).resolve()}")
    out += lines[end:]
    return "\n".join(out) + "\n"


def write(root: Path, cell: str, extraction_path: Path, out_dir: Path,
          generator: str = GENERATOR) -> tuple[Path, Extraction]:
    """Write out_dir/{cell}.spice, the annotated parametric netlist, and out_dir/NAME.spice, the
    wiring capacitance it includes (NAME after the extraction). Returns the netlist and the
    extraction."""
    root, out_dir = Path(root), Path(out_dir)
    extraction = read(extraction_path, cell)
    plain = netlists.write_parametric(root, [cell], out_dir / "plain", generator)[0]
    include = out_dir / f"{extraction.name}.spice"
    include.parent.mkdir(parents=True, exist_ok=True)
    include.write_text(include_text(extraction, root))
    text = annotated(plain.read_text(), extraction, include, str(plain))
    first = text.splitlines()[:2]
    header = [f"* Generated file: do not edit. Written by {generator}",
              f"* from templates/{cell}.spice, sizing/column_adc.sizes.toml and the extraction {extraction.name}."]
    body = "\n".join(text.splitlines()[2:]) if all(line.startswith("*") for line in first) else text
    netlist = out_dir / f"{cell}.spice"
    netlist.write_text("\n".join(header) + "\n" + body.rstrip("\n") + "\n")
    return netlist, extraction


def default_extraction(root: Path, cell: str) -> Path:
    return Path(root) / SIGNOFF / f"{cell}.spice"
