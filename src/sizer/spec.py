"""The column slice's specification: spec/column_adc.toml and the signoff files it names."""
from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path


class SpecError(ValueError):
    """A spec file that can't be read, or whose contents don't hold together."""


PROCESSES = ("tt", "ss", "ff", "sf", "fs")
STATISTICS = ("worst", "mean", "sigma", "sigma/mean", "3sigma")
RC_LEVELS = ("low", "high")
KIND = "analog"
KIT = "sky130"
NAME = re.compile(r"^[A-Za-z0-9_.+-]+$")

# Keys of the sizer's own file
SPEC_KEYS = ("include", "project_rows", "converter", "timing", "trim", "budget", "optimise", "templates",
             "row_scale", "variable")
VARIABLE_KEYS = ("name", "cell", "low", "high", "log", "integer", "unit")

# Numbers of each section and what each must be. Every key is required, so a key added to
# the spec file needs its line here too.
SECTIONS = {
    "converter": {
        "span_v": "positive",
        "bits": "count",
        "coarse_steps": "count",
        "fine_codes": "count",
        "fine_codes_below": "index",
    },
    "timing": {
        "sample_ns": "positive",
        "ci_cycles": "count",
        "ci_reset_ns": "positive",
        "ci_phase_ns": "positive",
        "fine_code_ns": "positive",
        "guard_ns": "nonnegative",
    },
    "trim": {
        "bits": "count",
        "start_code": "index",
        "step_fraction": "positive",
    },
    "budget": {
        "sampling_noise_lsb": "positive",
        "step_noise_lsb": "positive",
        "dv_ci_v": "positive",
        "charge_ns": "positive",
        "loop_delay_ns": "positive",
        "temp_hot_c": "number",
        "ci_comparator_noise_uv": "positive",
        "slope_factor": "positive",
        "nfet_kp_ua": "positive",
        "bias_replicas": "count",
        "step_sigma_cell": "positive",
        "mci_share": "positive",
        "comparator_share": "positive",
        "other_share": "positive",
        "vdda_ua_cell": "positive",
    },
    "optimise": {
        "seed": "index",
        "prune_tolerance": "positive",
        "polish_evaluations": "index",
    },
}

# Keys of signoff's analog configuration, as `signoff help settings` lists them
SIGNOFF_VALUES = ("include", "kind", "kit", "name", "patience")
SIGNOFF_FREE = ("vars", "limits")
SIGNOFF_SECTIONS = {
    "library": ("cells", "density", "extracted", "joined", "layout", "lef", "mag_path", "parasitics",
                "row", "schematic", "tap", "verilog"),
    "spice": ("include", "init", "options", "osdi"),
}
SIGNOFF_ARRAYS = {
    "bench": ("as_printed", "cell", "command", "deck", "may_fail", "minutes", "name", "no_corners", "post"),
    "cell": ("density", "extracted", "joined", "layout", "lef", "name", "parasitics", "ports", "row",
             "schematic", "verilog"),
    # signoff also takes hbt and lib here; the corner workers can't honour them, so they are refused
    "corner": ("name", "process", "vdd", "temp", "res", "cap", "params"),
    "fault": ("build", "command", "fails", "name", "needs", "patch", "release", "says"),
    "goal": ("figure", "max", "min", "value"),
    "rebuilt": ("built", "committed"),
    "spec": ("about", "at", "cell", "corners", "figure", "max", "min", "name", "out_of_reach", "reason",
             "samples", "statistic", "stretch", "unit"),
}
SIGNOFF_KEYS = SIGNOFF_VALUES + SIGNOFF_FREE + tuple(SIGNOFF_SECTIONS) + tuple(SIGNOFF_ARRAYS)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None
    params: tuple[tuple[str, float | str], ...] = ()


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str | None
    stretch: bool
    samples: int | None
    statistic: str | None
    corners: tuple[str, ...] | None
    cell: str | None
    source: Path
    about: str | None = None
    reason: str | None = None
    at: tuple[tuple[str, tuple[float | str, ...]], ...] = ()
    # what the normalised margin divides by, where the limit can't serve (a limit of 0)
    scale: float | None = None

    @property
    def bench(self) -> str:
        return self.figure.split(".", 1)[0]

    @property
    def two_sided(self) -> bool:
        return self.min is not None and self.max is not None


@dataclass(frozen=True)
class Variable:
    name: str
    cell: str
    low: float
    high: float
    log: bool = False
    integer: bool = False
    unit: str = "um"


@dataclass(frozen=True)
class Spec:
    path: Path
    root: Path
    corners: tuple[Corner, ...]
    rows: tuple[Row, ...]
    templates: dict[str, Path]
    variables: tuple[Variable, ...]
    converter: dict
    timing: dict
    trim: dict
    budget: dict
    optimise: dict
    benches: tuple[str, ...] = ()

    def row(self, name: str) -> Row:
        for row in self.rows:
            if row.name == name:
                return row
        raise SpecError(f"{_label(self.path, self.root)}: there is no row {name!r}")

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"{_label(self.path, self.root)}: there is no corner {name!r}")

    def variable(self, name: str) -> Variable:
        for variable in self.variables:
            if variable.name == name:
                return variable
        raise SpecError(f"{_label(self.path, self.root)}: there is no variable {name!r}")

    def missing_templates(self) -> list[str]:
        return [name for name, path in self.templates.items() if not path.is_file()]

    def corners_of(self, row: Row | str) -> tuple[Corner, ...]:
        """Corners at which signoff judges the row. A sampled row that names no corner runs at
        the first tt corner only, as signoff runs its Monte Carlo there."""
        if isinstance(row, str):
            row = self.row(row)
        if row.corners is not None:
            return tuple(corner for corner in self.corners if corner.name in row.corners)
        if row.samples is not None:
            return (_first_typical(self.corners),)
        return self.corners

    @property
    def lsb_v(self) -> float:
        return self.converter["span_v"] / 2 ** self.converter["bits"]

    @property
    def step_v(self) -> float:
        return self.converter["span_v"] / self.converter["coarse_steps"]


def _label(path: Path, root: Path) -> str:
    try:
        return str(path.relative_to(root))
    except ValueError:
        return str(path)


def _first_typical(corners) -> Corner:
    for corner in corners:
        if corner.process == "tt":
            return corner
    raise SpecError("there is no tt corner for the Monte Carlo rows")


# Files and their entries

_HEADER = re.compile(r"^\s*\[(\[?)\s*([^\]]+?)\s*\]")


class _File:
    """One TOML file, kept with its text so that an error can name its line."""

    def __init__(self, path: Path, root: Path, referrer: _File | None = None, key: str | None = None):
        self.path = path
        self.label = _label(path, root)
        try:
            with open(path, "rb") as stream:
                raw = stream.read()
        except OSError as error:
            reason = error.strerror or str(error)
            if referrer is not None:
                raise referrer.error(f"{key}: cannot read {self.label} ({reason})", key=key) from None
            raise SpecError(f"{self.label}: cannot read it ({reason})") from None

        try:
            self.text = raw.decode("utf-8")
        except UnicodeDecodeError as error:
            line = raw[: error.start].count(b"\n") + 1
            raise SpecError(f"{self.label}:{line}: not UTF-8 text") from None

        try:
            self.data = tomllib.loads(self.text)
        except tomllib.TOMLDecodeError as error:
            found = re.search(r"at line (\d+)", str(error))
            where = f":{found.group(1)}" if found else ""
            raise SpecError(f"{self.label}{where}: not valid TOML: {error}") from None
        self.lines = self.text.splitlines()

    def line(self, table: str | None = None, index: int | None = None, key: str | None = None) -> int | None:
        """Line of `key` in the given table, or of the table's header when key is None. Dotted
        keys and inline tables are not followed, so the answer can be None."""
        target = (table, index)
        region: tuple[str | None, int | None] = (None, None)
        counts: dict[str, int] = {}
        if key is None and table is None:
            return None
        assignment = re.compile(rf"""^\s*(["']?){re.escape(key)}\1\s*=""") if key else None

        for number, text in enumerate(self.lines, 1):
            header = _HEADER.match(text)
            if header:
                name = header.group(2).strip().strip("\"'")
                if header.group(1):
                    counts[name] = counts.get(name, -1) + 1
                    region = (name, counts[name])
                else:
                    region = (name, None)
                if key is None and region == target:
                    return number
                continue
            if assignment and region == target and assignment.match(text):
                return number
        return None

    def error(self, problem: str, table=None, index=None, key=None, place=None) -> SpecError:
        line = self.line(table, index, key)
        if line is None and key is not None:
            # a missing key points at its entry; a top-level key may be a table of its own
            line = self.line(table, index) if table is not None else self.line(key, None) or self.line(key, 0)
        where = f"{self.label}:{line}" if line else self.label
        return SpecError(f"{where}: {place}: {problem}" if place else f"{where}: {problem}")


class _Entry:
    """A table of a file: the top level, a section or one entry of an array of tables."""

    def __init__(self, file: _File, data, table=None, index=None, allowed=None):
        self.file, self.data, self.table, self.index = file, data, table, index
        if not isinstance(data, dict):
            shown = f"[[{table}]]" if index is not None else f"[{table}]"
            raise file.error(f"{table} must be a {shown} table, not {_shown(data)}", key=table)

        if table is None:
            self.place = None
        elif index is None:
            self.place = f"[{table}]"
        elif isinstance(data.get("name"), str):
            self.place = f"[[{table}]] {data['name']!r}"
        else:
            self.place = f"[[{table}]] entry {index + 1}"

        if allowed is not None:
            for key in data:
                if key not in allowed:
                    known = ", ".join(sorted(allowed))
                    raise self.fail(key, f"unknown key {key!r} (known here: {known})")

    def fail(self, key: str | None, problem: str) -> SpecError:
        return self.file.error(problem, self.table, self.index, key, self.place)

    def _present(self, key, required):
        value = self.data.get(key)
        if value is None and required:
            raise self.fail(key, f"{key} is missing")
        return value

    def text(self, key: str, required: bool = True) -> str | None:
        value = self._present(key, required)
        if value is not None and (not isinstance(value, str) or not value):
            raise self.fail(key, f"{key} must be a non-empty string, not {_shown(value)}")
        return value

    def number(self, key: str, required: bool = True) -> float | int | None:
        value = self._present(key, required)
        if value is not None and not _is_number(value):
            raise self.fail(key, f"{key} must be a finite number, not {_shown(value)}")
        return value

    def whole(self, key: str, required: bool = True) -> int | None:
        value = self._present(key, required)
        if value is not None and (isinstance(value, bool) or not isinstance(value, int)):
            raise self.fail(key, f"{key} must be a whole number, not {_shown(value)}")
        return value

    def flag(self, key: str) -> bool:
        value = self.data.get(key, False)
        if not isinstance(value, bool):
            raise self.fail(key, f"{key} must be true or false, not {_shown(value)}")
        return value

    def name(self) -> str:
        value = self.text("name")
        if not NAME.match(value):
            raise self.fail("name", f"name {_shown(value)} may hold only letters, digits and _ . + -")
        return value


def _shown(value) -> str:
    """A value as TOML writes it."""
    if isinstance(value, bool):
        return "true" if value else "false"
    return repr(value)


def _is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _signoff_file(file: _File) -> tuple[_Entry, dict[str, list[_Entry]]]:
    """Check every key of a signoff file against signoff's own list. Returns the top level and
    the entries of each array of tables."""
    top = _Entry(file, file.data, allowed=SIGNOFF_KEYS)
    arrays: dict[str, list[_Entry]] = {}
    for key, value in file.data.items():
        if key in SIGNOFF_ARRAYS:
            if not isinstance(value, list):
                raise top.fail(key, f"{key} must be written as [[{key}]] tables")
            arrays[key] = [_Entry(file, item, key, index, SIGNOFF_ARRAYS[key]) for index, item in enumerate(value)]
        elif key in SIGNOFF_SECTIONS:
            _Entry(file, value, key, allowed=SIGNOFF_SECTIONS[key])
        elif key in SIGNOFF_FREE:
            _Entry(file, value, key)
    return top, arrays


# Reading the parts

def _corner(entry: _Entry) -> Corner:
    name = entry.name()
    process = entry.text("process")
    if process not in PROCESSES:
        raise entry.fail("process", f"process {process!r} is not one of {' '.join(PROCESSES)}")
    vdd = entry.number("vdd")
    if vdd <= 0:
        raise entry.fail("vdd", f"vdd must be above 0 V, not {vdd}")
    temp = entry.number("temp")

    res, cap = entry.text("res", False), entry.text("cap", False)
    if (res is None) != (cap is None):
        absent = "cap" if cap is None else "res"
        raise entry.fail(absent, f"{absent} is missing: sky130 moves res and cap together, so give both")
    for key, value in (("res", res), ("cap", cap)):
        if value is not None and value not in RC_LEVELS:
            raise entry.fail(key, f"{key} {_shown(value)} is not one of {' '.join(RC_LEVELS)}")

    params = entry.data.get("params", {})
    if not isinstance(params, dict):
        raise entry.fail("params", f"params must be a table of .param values, not {params!r}")
    for key, value in params.items():
        if not (_is_number(value) or isinstance(value, str)):
            raise entry.fail("params", f"params.{key} must be a number or a string, not {_shown(value)}")
    return Corner(name, process, float(vdd), float(temp), res, cap, tuple(params.items()))


def _row(entry: _Entry, corners: tuple[Corner, ...], source: Path) -> Row:
    name = entry.name()
    figure = entry.text("figure")
    bench, _, quantity = figure.partition(".")
    if not bench or not quantity:
        raise entry.fail("figure", f"figure {figure!r} must be written as BENCH.NAME")

    low, high = entry.number("min", False), entry.number("max", False)
    if low is None and high is None:
        raise entry.fail(None, "min and max are both missing; a row needs one or both")
    if low is not None and high is not None and low > high:
        raise entry.fail("min", f"min {low} is above max {high}")

    samples = entry.whole("samples", False)
    if samples is not None and samples < 2:
        raise entry.fail("samples", f"samples must be 2 or more, not {samples}")
    statistic = entry.text("statistic", False)
    if statistic is not None:
        if statistic not in STATISTICS:
            raise entry.fail("statistic", f"statistic {statistic!r} is not one of {', '.join(STATISTICS)}")
        if samples is None:
            raise entry.fail("statistic", f"statistic {statistic!r} needs samples")

    reason = entry.text("reason", False)
    chosen = entry.data.get("corners")
    if chosen is not None:
        if not isinstance(chosen, list) or not chosen or not all(isinstance(c, str) for c in chosen):
            raise entry.fail("corners", f"corners must be a list of corner names, not {chosen!r}")
        known = {corner.name for corner in corners}
        for corner in chosen:
            if corner not in known:
                raise entry.fail("corners", f"corners names {corner!r}, which is not a corner of the limits file")
        if len(set(chosen)) != len(chosen):
            raise entry.fail("corners", "corners names a corner twice")
        if reason is None:
            raise entry.fail("reason", "reason is missing: a row that leaves corners out needs one")
        chosen = tuple(chosen)
    elif samples is not None and not any(corner.process == "tt" for corner in corners):
        raise entry.fail("samples", "samples run at the first tt corner, and there is none")

    at = entry.data.get("at", {})
    if not isinstance(at, dict):
        raise entry.fail("at", f"at must be a table of swept values, not {at!r}")
    sweeps = []
    for key, values in at.items():
        values = values if isinstance(values, list) else [values]
        if not values or not all(_is_number(v) or isinstance(v, str) for v in values):
            raise entry.fail("at", f"at.{key} must be a number, a string or a list of them")
        sweeps.append((key, tuple(values)))

    return Row(
        name=name,
        figure=figure,
        min=None if low is None else float(low),
        max=None if high is None else float(high),
        unit=entry.text("unit", False),
        stretch=entry.flag("stretch"),
        samples=samples,
        statistic=statistic,
        corners=chosen,
        cell=entry.text("cell", False),
        source=source,
        about=entry.text("about", False),
        reason=reason,
        at=tuple(sweeps),
    )


def _variable(entry: _Entry, cells: set[str]) -> Variable:
    name = entry.name()
    cell = entry.text("cell")
    if cell not in cells:
        raise entry.fail("cell", f"cell {cell!r} is neither a [templates] entry nor a [[bench]]")
    low, high = entry.number("low"), entry.number("high")
    log, integer = entry.flag("log"), entry.flag("integer")
    unit = entry.text("unit", False) or "um"

    if low >= high:
        raise entry.fail("low", f"low {low} must be below high {high}")
    if log and low <= 0:
        raise entry.fail("low", f"low {low} must be above 0 on a log scale")
    if integer:
        for key, value in (("low", low), ("high", high)):
            if not float(value).is_integer():
                raise entry.fail(key, f"{key} {value} of an integer variable is not a whole number")
        return Variable(name, cell, int(low), int(high), log, integer, unit)
    return Variable(name, cell, float(low), float(high), log, integer, unit)


def _section(entry: _Entry, numbers: dict[str, str]) -> dict:
    for key, kind in numbers.items():
        if kind in ("count", "index"):
            value = entry.whole(key)
            floor = 1 if kind == "count" else 0
            if value < floor:
                raise entry.fail(key, f"{key} must be {floor} or more, not {value}")
        else:
            value = entry.number(key)
            if kind == "positive" and value <= 0:
                raise entry.fail(key, f"{key} must be above 0, not {value}")
            if kind == "nonnegative" and value < 0:
                raise entry.fail(key, f"{key} must be 0 or more, not {value}")
    return dict(entry.data)


def _setting(key: str, wanted: str, tops: list[_Entry], limits: _File) -> None:
    """kind and kit may stand in either signoff file, and must say the same."""
    given = [top for top in tops if key in top.data]
    if not given:
        raise limits.error(f"{key} is missing (neither signoff file sets it; the sizer needs {wanted!r})")
    for top in given:
        if top.data[key] != wanted:
            raise top.fail(key, f"{key} must be {wanted!r} for the column slice, not {_shown(top.data[key])}")


# Loading

def load(path, root=None) -> Spec:
    """Read the spec file, its limits file and the sign-off configuration's rows. Paths in the
    spec are taken from the project root, the parent of the spec file's folder."""
    path = Path(path).absolute()
    root = Path(root).absolute() if root is not None else path.parent.parent
    own = _File(path, root)
    top = _Entry(own, own.data, allowed=SPEC_KEYS)

    # Signoff files
    include = top.text("include")
    limits = _File(root / include, root, own, "include")
    project = _File(root / top.text("project_rows"), root, own, "project_rows")
    limits_top, limits_arrays = _signoff_file(limits)
    project_top, project_arrays = _signoff_file(project)

    if "include" in limits.data:
        raise limits_top.fail("include", "include is not allowed: the limits file must stand alone")
    named = project_top.text("include")
    if (root / named).resolve() != limits.path.resolve():
        raise project_top.fail("include", f"include names {named}, not {include} as {own.label} does")
    if "corner" in project_arrays:
        raise project_top.fail("corner", "[[corner]] is not allowed here: corners come from the limits file")
    for key, wanted in (("kind", KIND), ("kit", KIT)):
        _setting(key, wanted, [limits_top, project_top], limits)

    # Corners
    corners = []
    for entry in limits_arrays.get("corner", []):
        corner = _corner(entry)
        if any(c.name == corner.name for c in corners):
            raise entry.fail("name", f"corner {corner.name!r} is defined twice")
        corners.append(corner)
    if not corners:
        raise limits.error("[[corner]]: the limits file defines no corner", key="corner")
    corners = tuple(corners)

    # Rows and benches
    rows: list[Row] = []
    benches: list[str] = []
    for file, arrays in ((limits, limits_arrays), (project, project_arrays)):
        for entry in arrays.get("spec", []):
            row = _row(entry, corners, file.path)
            for earlier in rows:
                if earlier.name == row.name:
                    raise entry.fail("name", f"row {row.name!r} is already defined in {_label(earlier.source, root)}")
            rows.append(row)
        for entry in arrays.get("bench", []):
            name = entry.name()
            if name in benches:
                raise entry.fail("name", f"bench {name!r} is defined twice")
            benches.append(name)

    # Scales of the rows whose limit can't normalise their margin
    scales = own.data.get("row_scale", {})
    entry = _Entry(own, scales, "row_scale")
    named = {row.name for row in rows}
    for name in scales:
        if name not in named:
            raise entry.fail(name, f"row_scale names {name!r}, which is no row")
        value = entry.number(name)
        if value <= 0:
            raise entry.fail(name, f"the scale of {name} must be above 0, not {value}")
    rows = [replace(row, scale=float(scales[row.name])) if row.name in scales else row for row in rows]
    for row in rows:
        if row.scale is None and 0 in (row.min, row.max) and (not row.two_sided or row.min == row.max):
            raise own.error(f"row {row.name} has a limit of 0, so its margin needs a [row_scale] entry "
                            "(its own unit would weigh it against the relative rows)", "row_scale")

    # Sections
    sections = {}
    for table, numbers in SECTIONS.items():
        if table not in own.data:
            raise own.error(f"the [{table}] table is missing")
        entry = _Entry(own, own.data[table], table, allowed=tuple(numbers))
        sections[table] = _section(entry, numbers)
        if table == "trim" and entry.data["start_code"] >= 2 ** entry.data["bits"]:
            raise entry.fail("start_code", f"start_code {entry.data['start_code']} does not fit in "
                                           f"{entry.data['bits']} bits")

    # Templates
    if "templates" not in own.data:
        raise own.error("the [templates] table is missing")
    entry = _Entry(own, own.data["templates"], "templates")
    if not entry.data:
        raise own.error("[templates] names no template", "templates")
    templates = {}
    for name, value in entry.data.items():
        if not isinstance(value, str) or not value:
            raise entry.fail(name, f"{name} must be a path string, not {_shown(value)}")
        templates[name] = root / value

    # Variables
    listed = own.data.get("variable", [])
    if not isinstance(listed, list):
        raise top.fail("variable", "variable must be written as [[variable]] tables")
    variables: list[Variable] = []
    for index, data in enumerate(listed):
        entry = _Entry(own, data, "variable", index, VARIABLE_KEYS)
        variable = _variable(entry, set(templates) | set(benches))
        if any(v.name == variable.name for v in variables):
            raise entry.fail("name", f"variable {variable.name!r} is defined twice")
        variables.append(variable)

    return Spec(
        path=path,
        root=root,
        corners=corners,
        rows=tuple(rows),
        templates=templates,
        variables=tuple(variables),
        converter=sections["converter"],
        timing=sections["timing"],
        trim=sections["trim"],
        budget=sections["budget"],
        optimise=sections["optimise"],
        benches=tuple(benches),
    )
