import io
import re
import shutil
from pathlib import Path

import pytest

from sizer import spec
from sizer.spec import SpecError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "column_adc.toml"


# The real spec

@pytest.fixture(scope="module")
def real():
    return spec.load(SPEC)


def test_root_is_the_parent_of_the_spec_folder(real):
    assert real.root == ROOT
    assert real.path == SPEC


def test_corners_in_the_limits_order(real):
    expected = ["tt_27C_1v80"] + [
        f"{process}_{temp}C_{vdd}"
        for process in ("tt", "ss", "ff", "sf", "fs")
        for temp in (0, 85)
        for vdd in ("1v62", "1v98")
    ]
    assert [corner.name for corner in real.corners] == expected
    assert len(real.corners) == 21
    nominal = real.corner("tt_27C_1v80")
    assert (nominal.process, nominal.vdd, nominal.temp) == ("tt", 1.8, 27.0)
    slow = real.corner("ss_85C_1v62")
    assert (slow.process, slow.vdd, slow.temp) == ("ss", 1.62, 85.0)


def test_locked_rows_come_first_with_their_limits(real):
    locked = {
        "step_uniformity": (None, 1.0),
        "step_time": (None, 50.0),
        "step_sigma": (None, 0.01),
        "analog_current": (None, 20.0),
        "slice_width": (None, 12.0),
        "dnl": (-0.5, 0.5),
        "inl": (-1.0, 1.0),
        "width_stretch": (None, 8.0),
    }
    assert [row.name for row in real.rows[: len(locked)]] == list(locked)
    for name, limits in locked.items():
        row = real.row(name)
        assert (row.min, row.max) == limits, name
        assert row.source == ROOT / "signoff" / "column_adc.limits.toml"

    dnl = real.row("dnl")
    assert dnl.two_sided and dnl.bench == "dnl" and not dnl.stretch
    assert not real.row("step_time").two_sided
    assert real.row("inl").stretch and real.row("width_stretch").stretch
    assert real.row("step_sigma").samples == 40


def test_project_rows_follow(real):
    sigma = real.row("ci_step_sigma")
    assert (sigma.samples, sigma.statistic, sigma.max, sigma.min) == (40, "sigma/mean", 0.01, None)
    assert sigma.bench == "ci_sigma" and sigma.cell == "sa_ci_cell"
    assert sigma.source == ROOT / "signoff" / "column_adc.toml"

    slow = real.row("step_sigma_slow_corner")
    assert slow.corners == ("ss_85C_1v62",)
    assert real.corners_of(slow) == (real.corner("ss_85C_1v62"),)
    assert real.rows[-1].name == "hold_difference" and real.row("hold_difference").stretch
    assert real.benches == ("ci_steps", "ci_sigma", "autozero", "kickback", "noise", "staircase", "step_timing",
                            "supply")
    for name in ("ci_reset_level", "step_time_reset"):
        reset = real.row(name)
        assert (reset.min, reset.max, reset.stretch) == (-0.8, 0.8, False)
    assert real.row("ci_reset_level").cell == "sa_ci_cell" and real.row("step_time_reset").cell == "column_adc"
    trip = real.row("trip_difference")
    assert (trip.samples, trip.statistic, trip.min, trip.max) == (40, "3sigma", -8, 8)
    assert trip.bench == "autozero" and trip.cell == "dm_comparator" and not trip.stretch


def test_corners_of_each_kind_of_row(real):
    assert real.corners_of("step_time") == real.corners
    assert real.corners_of("step_sigma") == (real.corner("tt_27C_1v80"),)


def test_templates(real):
    assert list(real.templates) == ["sa_ci_cell", "dm_comparator", "sample_hold", "cap_array", "column_adc"]
    assert real.templates["sa_ci_cell"] == ROOT / "templates" / "sa_ci_cell.spice"
    assert real.templates["sa_ci_cell"].is_file()
    assert all(path.is_file() for path in real.templates.values())
    assert real.missing_templates() == []


def test_variables(real):
    assert len(real.variables) == 23
    assert [v.name for v in real.variables if v.cell == "dm_comparator"] == [
        "dm_pb_l", "dm_p1_w", "dm_n1_w", "dm_plc_l", "dm_cin_l"]
    assert real.variables[0] == spec.Variable("mci_w", "sa_ci_cell", 0.42, 1.0, log=True)
    assert real.variable("caz_w") == spec.Variable("caz_w", "sa_ci_cell", 5.4, 8.0)
    assert real.variable("ibias") == spec.Variable("ibias", "ci_steps", 0.15e-6, 1.0e-6, log=True, unit="A")
    assert real.variable("vlsbc") == spec.Variable("vlsbc", "ci_steps", 0.15, 0.30, unit="V")
    assert real.variable("cap_cci") == spec.Variable("cap_cci", "ci_steps", 2.0, 4.0)
    assert real.variable("vxt") == spec.Variable("vxt", "ci_steps", 0.30, 0.45, unit="V")
    for variable in real.variables:
        assert variable.low < variable.high


def test_converter_steps(real):
    assert real.lsb_v == 0.8 / 1024
    assert real.step_v == 0.8 / 32
    assert real.timing["ci_reset_ns"] == 15 and real.trim["start_code"] == 8
    assert real.budget["step_sigma_cell"] == 0.005


def test_unknown_names_fail(real):
    with pytest.raises(SpecError, match="no row 'nothing'"):
        real.row("nothing")
    with pytest.raises(SpecError, match="no corner 'xx_27C_1v80'"):
        real.corner("xx_27C_1v80")


# Read-only

def _read_only_copy(tmp_path) -> Path:
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "spec", copy / "spec")
    (copy / "signoff").mkdir()
    for name in ("column_adc.toml", "column_adc.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, copy / "signoff" / name)
    for path in copy.rglob("*"):
        if path.is_file():
            path.chmod(0o444)
    return copy


def test_loads_a_read_only_copy_and_leaves_it_unchanged(tmp_path, file_hashes):
    copy = _read_only_copy(tmp_path)
    before = file_hashes(copy)
    loaded = spec.load(copy / "spec" / "column_adc.toml")
    assert file_hashes(copy) == before
    assert loaded.root == copy and len(loaded.corners) == 21
    assert loaded.missing_templates() == list(loaded.templates)


def test_opens_files_for_reading_only(tmp_path, monkeypatch):
    copy = _read_only_copy(tmp_path)
    modes = []
    real_open = io.open

    def spy(file, mode="r", *args, **kwargs):
        modes.append(mode)
        return real_open(file, mode, *args, **kwargs)

    monkeypatch.setattr(io, "open", spy)
    monkeypatch.setattr("builtins.open", spy)
    spec.load(copy / "spec" / "column_adc.toml")
    assert len(modes) == 3
    assert all(set(mode) <= {"r", "b", "t"} for mode in modes), modes


# Small specs

LIMITS = """\
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27C_1v80"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_85C_1v62"
process = "ss"
vdd = 1.62
temp = 85

[[spec]]
name = "step_time"
figure = "step_timing.step_ns"
max = 50
unit = "ns"

[[spec]]
name = "dnl"
figure = "dnl.dnl_lsb"
min = -0.5
max = 0.5
unit = "LSB"

[[fault]]
name = "open_sw2_fails_lvs"
patch = "tests/faults/open_sw2.patch"
build = "make layout"
fails = "lvs"
"""

ROWS = """\
include = "signoff/limits.toml"
name = "column_adc"

[library]
cells = ["sa_ci_cell"]

[[bench]]
name = "ci_steps"
deck = "benches/ci_steps.sp"

[[spec]]
name = "ci_step_sigma"
figure = "ci_steps.step_mv"
max = 0.01
unit = "fraction"
samples = 40
statistic = "sigma/mean"
cell = "sa_ci_cell"

[[spec]]
name = "step_sigma_slow_corner"
figure = "step_timing.step_mv"
max = 0.01
samples = 40
statistic = "sigma/mean"
corners = ["ss_85C_1v62"]
reason = "the slowest corner of the CI step"
"""

SECTIONS = {
    "top": """\
include = "signoff/limits.toml"
project_rows = "signoff/rows.toml"
""",
    "converter": """\
[converter]
span_v = 0.8
bits = 10
coarse_steps = 32
fine_codes = 64
fine_codes_below = 16
""",
    "timing": """\
[timing]
sample_ns = 200
ci_cycles = 32
ci_reset_ns = 15
ci_phase_ns = 35
fine_code_ns = 12.5
guard_ns = 100
""",
    "trim": """\
[trim]
bits = 4
start_code = 8
step_fraction = 0.009
""",
    "budget": """\
[budget]
sampling_noise_lsb = 0.13
step_noise_lsb = 0.06
dv_ci_v = 0.25
charge_ns = 25
loop_delay_ns = 5
temp_hot_c = 85
ci_comparator_noise_uv = 120
slope_factor = 1.3
nfet_kp_ua = 250
bias_replicas = 100
step_sigma_cell = 0.005
mci_share = 0.0035
comparator_share = 0.0025
other_share = 0.002
vdda_ua_cell = 8
""",
    "optimise": """\
[optimise]
seed = 7
prune_tolerance = 0.5
polish_evaluations = 8
""",
    "templates": """\
[templates]
sa_ci_cell = "templates/sa_ci_cell.spice"
""",
    "variable": """\
[[variable]]
name = "mci_w"
cell = "sa_ci_cell"
low = 0.42
high = 8.0
log = true

[[variable]]
name = "vlsbc"
cell = "ci_steps"
unit = "V"
low = 0.12
high = 0.30
""",
}

OWN = "spec/column_adc.toml"
LIMIT = "signoff/limits.toml"
PROJECT = "signoff/rows.toml"


def _write(tmp_path, edits=(), drop=()) -> Path:
    """A small project in tmp_path. Each edit is (file, old, new) and must find its text."""
    texts = {
        OWN: "\n".join(text for name, text in SECTIONS.items() if name not in drop),
        LIMIT: LIMITS,
        PROJECT: ROWS,
    }
    for name, old, new in edits:
        assert old in texts[name], (name, old)
        texts[name] = texts[name].replace(old, new, 1)
    for name, text in texts.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    (tmp_path / "templates").mkdir()
    (tmp_path / "templates" / "sa_ci_cell.spice").write_text("* sa_ci_cell\n")
    return tmp_path / OWN


def _line(tmp_path, name, text) -> int:
    """Line of the first occurrence of text in the written file."""
    content = (tmp_path / name).read_text()
    return content[: content.index(text)].count("\n") + 1


def test_small_spec_loads(tmp_path):
    loaded = spec.load(_write(tmp_path))
    assert [corner.name for corner in loaded.corners] == ["tt_27C_1v80", "ss_85C_1v62"]
    assert [row.name for row in loaded.rows] == ["step_time", "dnl", "ci_step_sigma", "step_sigma_slow_corner"]
    assert loaded.missing_templates() == []
    assert [variable.name for variable in loaded.variables] == ["mci_w", "vlsbc"]


def test_root_can_be_given(tmp_path):
    own = _write(tmp_path / "project")
    elsewhere = tmp_path / "elsewhere" / "spec.toml"
    elsewhere.parent.mkdir()
    elsewhere.write_text(own.read_text())
    loaded = spec.load(elsewhere, root=tmp_path / "project")
    assert loaded.root == tmp_path / "project"
    assert loaded.templates["sa_ci_cell"] == tmp_path / "project" / "templates" / "sa_ci_cell.spice"


def test_missing_template_is_reported_not_failed(tmp_path):
    own = _write(tmp_path, [(OWN, 'sa_ci_cell = "templates/sa_ci_cell.spice"',
                             'sa_ci_cell = "templates/sa_ci_cell.spice"\ncap_array = "templates/cap_array.spice"')])
    assert spec.load(own).missing_templates() == ["cap_array"]


# Each case: (id, edits, file named in the message, words it must hold, text whose line it names)
FAILURES = [
    # garbled and missing files
    ("garbled_spec", [(OWN, "bits = 10", "bits = ")], OWN, ["TOML"], "bits = "),
    ("garbled_limits", [(LIMIT, "vdd = 1.62", "vdd = 1.62.0")], LIMIT, ["TOML"], "vdd = 1.62.0"),
    ("garbled_rows", [(PROJECT, 'name = "ci_steps"', 'name = "ci_steps')], PROJECT, ["TOML"], 'name = "ci_steps'),
    ("missing_include", [(OWN, 'include = "signoff/limits.toml"', 'include = "signoff/nokit.toml"')],
     OWN, ["include", "signoff/nokit.toml"], "include ="),
    ("missing_project_rows", [(OWN, '"signoff/rows.toml"', '"signoff/gone.toml"')],
     OWN, ["project_rows", "signoff/gone.toml"], "project_rows ="),
    ("include_missing", [(OWN, 'include = "signoff/limits.toml"\n', "")], OWN, ["include is missing"], None),
    ("project_rows_missing", [(OWN, 'project_rows = "signoff/rows.toml"\n', "")], OWN, ["project_rows is missing"], None),
    ("rows_include_other", [(PROJECT, 'include = "signoff/limits.toml"', 'include = "signoff/other.toml"')],
     PROJECT, ["include", "signoff/other.toml"], "include ="),
    ("rows_include_missing", [(PROJECT, 'include = "signoff/limits.toml"\n', "")], PROJECT, ["include"], None),
    ("limits_include", [(LIMIT, 'kind = "analog"', 'include = "signoff/rows.toml"\nkind = "analog"')],
     LIMIT, ["include"], "include ="),

    # unknown keys
    ("unknown_top_spec", [(OWN, 'project_rows = "signoff/rows.toml"', 'project_rows = "signoff/rows.toml"\ncolour = 1')],
     OWN, ["'colour'"], "colour"),
    ("unknown_converter", [(OWN, "span_v = 0.8", "span_v = 0.8\nspan_mv = 800")], OWN, ["[converter]", "'span_mv'"], "span_mv"),
    ("unknown_timing", [(OWN, "guard_ns = 100", "guard_ns = 100\nhold_ns = 1")], OWN, ["[timing]", "'hold_ns'"], "hold_ns"),
    ("unknown_trim", [(OWN, "start_code = 8", "start_code = 8\nend_code = 9")], OWN, ["[trim]", "'end_code'"], "end_code"),
    ("unknown_budget", [(OWN, "vdda_ua_cell = 8", "vdda_ua_cell = 8\nvddd_ua_cell = 2")], OWN, ["[budget]", "'vddd_ua_cell'"], "vddd_ua_cell"),
    ("unknown_variable", [(OWN, "log = true", "log = true\nstep = 0.1")], OWN, ["[[variable]] 'mci_w'", "'step'"], "step ="),
    ("unknown_top_limits", [(LIMIT, 'kit = "sky130"', 'kit = "sky130"\ncolour = 1')], LIMIT, ["'colour'"], "colour"),
    ("unknown_corner", [(LIMIT, "temp = 85", "temp = 85\nhumidity = 3")], LIMIT, ["'ss_85C_1v62'", "'humidity'"], "humidity"),
    ("corner_lib_refused", [(LIMIT, "temp = 85", 'temp = 85\nlib = "x.lib"')], LIMIT, ["'lib'"], "lib ="),
    ("unknown_row_limits", [(LIMIT, 'unit = "ns"', 'unit = "ns"\nweight = 2')], LIMIT, ["'step_time'", "'weight'"], "weight"),
    ("unknown_row_project", [(PROJECT, 'cell = "sa_ci_cell"', 'cell = "sa_ci_cell"\nseed = 4')], PROJECT, ["'ci_step_sigma'", "'seed'"], "seed"),
    ("unknown_fault", [(LIMIT, 'fails = "lvs"', 'fails = "lvs"\nseverity = 1')], LIMIT, ["[[fault]]", "'severity'"], "severity"),
    ("unknown_bench", [(PROJECT, 'deck = "benches/ci_steps.sp"', 'deck = "benches/ci_steps.sp"\nseeds = 3')],
     PROJECT, ["[[bench]] 'ci_steps'", "'seeds'"], "seeds"),
    ("unknown_library", [(PROJECT, 'cells = ["sa_ci_cell"]', 'cells = ["sa_ci_cell"]\nrails = 2')], PROJECT, ["[library]", "'rails'"], "rails"),

    # kind and kit
    ("kind_other", [(LIMIT, 'kind = "analog"', 'kind = "cells"')], LIMIT, ["kind", "'cells'"], "kind ="),
    ("kit_other", [(LIMIT, 'kit = "sky130"', 'kit = "nokit"')], LIMIT, ["kit", "'nokit'"], "kit ="),
    ("kit_missing", [(LIMIT, 'kit = "sky130"\n', "")], LIMIT, ["kit is missing"], None),
    ("kind_other_in_rows", [(PROJECT, 'name = "column_adc"', 'name = "column_adc"\nkind = "models"')],
     PROJECT, ["kind", "'models'"], "kind ="),

    # corners
    ("corner_no_process", [(LIMIT, 'process = "ss"\n', "")], LIMIT, ["'ss_85C_1v62'", "process is missing"],
     '[[corner]]\nname = "ss_85C_1v62"'),
    ("corner_bad_process", [(LIMIT, 'process = "ss"', 'process = "xx"')], LIMIT, ["process", "'xx'"], 'process = "xx"'),
    ("corner_no_vdd", [(LIMIT, "vdd = 1.62\n", "")], LIMIT, ["vdd is missing"], None),
    ("corner_no_temp", [(LIMIT, "temp = 85\n", "")], LIMIT, ["temp is missing"], None),
    ("corner_vdd_zero", [(LIMIT, "vdd = 1.62", "vdd = 0")], LIMIT, ["vdd"], "vdd = 0"),
    ("corner_res_alone", [(LIMIT, "temp = 85", 'temp = 85\nres = "high"')], LIMIT, ["cap is missing"], None),
    ("corner_res_level", [(LIMIT, "temp = 85", 'temp = 85\nres = "mid"\ncap = "high"')], LIMIT, ["res", "'mid'"], 'res = "mid"'),
    ("corner_twice", [(LIMIT, 'name = "ss_85C_1v62"', 'name = "tt_27C_1v80"')], LIMIT, ["'tt_27C_1v80'", "twice"], None),
    ("corner_bad_name", [(LIMIT, 'name = "ss_85C_1v62"', 'name = "ss 85C"')], LIMIT, ["name", "'ss 85C'"], 'name = "ss 85C"'),
    ("corner_in_rows", [(PROJECT, "[[bench]]", '[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n\n[[bench]]')],
     PROJECT, ["[[corner]]", "limits file"], "[[corner]]"),
    ("no_corner", [(LIMIT, LIMITS[LIMITS.index("[[corner]]"):LIMITS.index("[[spec]]")], "")], LIMIT, ["corner"], None),

    # rows
    ("row_no_limit", [(LIMIT, "max = 50\n", "")], LIMIT, ["'step_time'", "min", "max"], "[[spec]]"),
    ("row_min_above_max", [(LIMIT, "max = 50\n", "min = 50.000001\nmax = 50\n")], LIMIT, ["min", "above max"], "min = 50.000001"),
    ("row_nan", [(LIMIT, "max = 50", "max = nan")], LIMIT, ["max", "nan"], "max = nan"),
    ("row_twice_across", [(PROJECT, 'name = "ci_step_sigma"', 'name = "step_time"')],
     PROJECT, ["'step_time'", LIMIT], 'name = "step_time"'),
    ("row_twice_in_file", [(PROJECT, 'name = "step_sigma_slow_corner"', 'name = "ci_step_sigma"')],
     PROJECT, ["'ci_step_sigma'", "already defined"], None),
    ("row_unknown_corner", [(PROJECT, '"ss_85C_1v62"', '"ss_85C_1v98"')], PROJECT, ["corners", "'ss_85C_1v98'"], "corners ="),
    ("row_corner_process", [(PROJECT, '"ss_85C_1v62"', '"tt"')], PROJECT, ["corners", "'tt'"], "corners ="),
    ("row_corners_no_reason", [(PROJECT, 'reason = "the slowest corner of the CI step"\n', "")], PROJECT, ["reason"], None),
    ("row_samples_one", [(PROJECT, "samples = 40", "samples = 1")], PROJECT, ["samples"], "samples = 1"),
    ("row_samples_float", [(PROJECT, "samples = 40", "samples = 40.0")], PROJECT, ["samples"], "samples = 40.0"),
    ("row_statistic", [(PROJECT, 'statistic = "sigma/mean"', 'statistic = "median"')], PROJECT, ["statistic", "'median'"], "median"),
    ("row_statistic_alone", [(PROJECT, "samples = 40\n", "")], PROJECT, ["statistic", "samples"], "statistic ="),
    ("row_figure", [(LIMIT, 'figure = "step_timing.step_ns"', 'figure = "step_ns"')], LIMIT, ["figure", "'step_ns'"], 'figure = "step_ns"'),
    ("row_stretch_text", [(LIMIT, 'unit = "ns"', 'unit = "ns"\nstretch = "yes"')], LIMIT, ["stretch"], "stretch ="),
    ("bench_twice", [(PROJECT, "[[spec]]", '[[bench]]\nname = "ci_steps"\ndeck = "b.sp"\n\n[[spec]]')],
     PROJECT, ["'ci_steps'", "twice"], None),

    # variables
    ("variable_low_equals_high", [(OWN, "low = 0.42", "low = 8.0")], OWN, ["'mci_w'", "low"], "low = 8.0"),
    ("variable_log_zero", [(OWN, "low = 0.42", "low = 0")], OWN, ["low", "log"], "low = 0"),
    ("variable_integer_bound", [(OWN, "low = 0.12\nhigh = 0.30", "low = 1.5\nhigh = 4\ninteger = true")],
     OWN, ["'vlsbc'", "low", "whole"], "low = 1.5"),
    ("variable_no_high", [(OWN, "high = 0.30\n", "")], OWN, ["'vlsbc'", "high is missing"], None),
    ("variable_cell", [(OWN, 'cell = "ci_steps"', 'cell = "sa_ci"')], OWN, ["cell", "'sa_ci'"], 'cell = "sa_ci"'),
    ("variable_twice", [(OWN, 'name = "vlsbc"', 'name = "mci_w"')], OWN, ["'mci_w'", "twice"], None),
    ("variable_log_text", [(OWN, "log = true", 'log = "true"')], OWN, ["log"], 'log = "true"'),

    # sections and templates
    ("template_not_string", [(OWN, 'sa_ci_cell = "templates/sa_ci_cell.spice"', "sa_ci_cell = 3")],
     OWN, ["[templates]", "sa_ci_cell"], "sa_ci_cell = 3"),
    ("templates_empty", [(OWN, 'sa_ci_cell = "templates/sa_ci_cell.spice"\n', "")], OWN, ["[templates]"], "[templates]"),
    ("section_not_table", [(OWN, "[converter]\nspan_v = 0.8\nbits = 10\ncoarse_steps = 32\nfine_codes = 64\nfine_codes_below = 16\n", ""),
                           (OWN, 'project_rows = "signoff/rows.toml"', 'project_rows = "signoff/rows.toml"\nconverter = 5')],
     OWN, ["converter"], "converter = 5"),
    ("section_key_missing", [(OWN, "coarse_steps = 32\n", "")], OWN, ["[converter]", "coarse_steps is missing"], "[converter]"),
    ("section_whole_number", [(OWN, "bits = 10", "bits = 10.5")], OWN, ["bits"], "bits = 10.5"),
    ("section_zero", [(OWN, "span_v = 0.8", "span_v = 0")], OWN, ["span_v"], "span_v = 0"),
    ("section_bool", [(OWN, "charge_ns = 25", "charge_ns = true")], OWN, ["charge_ns"], "charge_ns = true"),
    ("trim_code_too_wide", [(OWN, "start_code = 8", "start_code = 16")], OWN, ["start_code", "4 bits"], "start_code = 16"),

    # scales of rows (design review R19)
    ("zero_limit_no_scale", [(PROJECT, "max = 0.01\nunit", "max = 0\nunit")], OWN, ["ci_step_sigma", "limit of 0", "[row_scale]"], None),
    ("scale_of_no_row", [(OWN, "[templates]", "[row_scale]\nci_step_span = 25.0\n\n[templates]")],
     OWN, ["[row_scale]", "'ci_step_span'", "no row"], "ci_step_span = 25.0"),
    ("scale_zero", [(OWN, "[templates]", "[row_scale]\nstep_time = 0\n\n[templates]")],
     OWN, ["scale of step_time", "above 0"], "step_time = 0"),
    ("scale_text", [(OWN, "[templates]", '[row_scale]\nstep_time = "1 ns"\n\n[templates]')],
     OWN, ["step_time", "number"], "step_time ="),
]


@pytest.mark.parametrize("edits, file, words, at", [case[1:] for case in FAILURES], ids=[case[0] for case in FAILURES])
def test_failures(tmp_path, edits, file, words, at):
    own = _write(tmp_path, edits)
    with pytest.raises(SpecError) as caught:
        spec.load(own)
    message = str(caught.value)
    assert message.startswith(file + ":"), message
    for word in words:
        assert word in message, message
    if at is not None:
        assert message.startswith(f"{file}:{_line(tmp_path, file, at)}:"), message


@pytest.mark.parametrize("table", ["converter", "timing", "trim", "budget", "optimise", "templates"])
def test_missing_section(tmp_path, table):
    with pytest.raises(SpecError, match=re.escape(f"{OWN}: the [{table}] table is missing")):
        spec.load(_write(tmp_path, drop=[table]))


def test_missing_spec_file(tmp_path):
    with pytest.raises(SpecError, match="nothing.toml: cannot read"):
        spec.load(tmp_path / "spec" / "nothing.toml")


def test_not_utf8(tmp_path):
    own = _write(tmp_path)
    own.write_bytes(own.read_bytes().replace(b"bits = 10", b"bits = 10 # \xff"))
    with pytest.raises(SpecError, match=rf"^{OWN}:\d+: not UTF-8"):
        spec.load(own)


def test_variables_without_entries_are_allowed(tmp_path):
    assert spec.load(_write(tmp_path, drop=["variable"])).variables == ()


# Just inside each limit
PASSES = [
    ("variable_low_below_high", [(OWN, "low = 0.42", "low = 7.999999")]),
    ("variable_log_low_positive", [(OWN, "low = 0.12\nhigh = 0.30", "low = 1e-12\nhigh = 0.30\nlog = true")]),
    ("variable_integer_bounds", [(OWN, "low = 0.12\nhigh = 0.30", "low = 1\nhigh = 4.0\ninteger = true")]),
    ("row_min_equals_max", [(LIMIT, "max = 50\n", "min = 50\nmax = 50\n")]),
    ("row_min_only", [(LIMIT, "max = 50\n", "min = 5\n")]),
    ("row_samples_two", [(PROJECT, "samples = 40", "samples = 2")]),
    ("row_worst", [(PROJECT, 'statistic = "sigma/mean"', 'statistic = "worst"')]),
    ("corner_vdd_small", [(LIMIT, "vdd = 1.62", "vdd = 1e-3")]),
    ("corner_res_cap", [(LIMIT, "temp = 85", 'temp = 85\nres = "high"\ncap = "low"\nparams = {vddio = 3.0}')]),
    ("trim_code_top", [(OWN, "start_code = 8", "start_code = 15")]),
    ("trim_code_zero", [(OWN, "start_code = 8", "start_code = 0")]),
    ("guard_zero", [(OWN, "guard_ns = 100", "guard_ns = 0")]),
    ("kind_in_both", [(PROJECT, 'name = "column_adc"', 'name = "column_adc"\nkind = "analog"')]),
]


@pytest.mark.parametrize("edits", [case[1] for case in PASSES], ids=[case[0] for case in PASSES])
def test_just_inside(tmp_path, edits):
    spec.load(_write(tmp_path, edits))


def test_kept_values(tmp_path):
    loaded = spec.load(_write(tmp_path, [
        (OWN, "low = 0.12\nhigh = 0.30", "low = 1\nhigh = 4.0\ninteger = true"),
        (LIMIT, "temp = 85", 'temp = 85\nres = "high"\ncap = "low"\nparams = {vddio = 3.0}'),
        (LIMIT, 'unit = "ns"', 'unit = "ns"\nat = {vdd = [1.62, 1.98], cload = "1p"}'),
    ]))
    assert loaded.variable("vlsbc") == spec.Variable("vlsbc", "ci_steps", 1, 4, integer=True, unit="V")
    assert isinstance(loaded.variable("vlsbc").low, int)
    slow = loaded.corner("ss_85C_1v62")
    assert (slow.res, slow.cap, slow.params) == ("high", "low", (("vddio", 3.0),))
    assert loaded.row("step_time").at == (("vdd", (1.62, 1.98)), ("cload", ("1p",)))
    assert loaded.corners_of("ci_step_sigma") == (loaded.corner("tt_27C_1v80"),)


def test_row_scale_reaches_its_row(tmp_path):
    own = _write(tmp_path, [(PROJECT, "max = 0.01\nunit", "max = 0\nunit"),
                            (OWN, "[templates]", "[row_scale]\nci_step_sigma = 0.004\n\n[templates]")])
    loaded = spec.load(own)
    assert loaded.row("ci_step_sigma").scale == 0.004
    assert loaded.row("step_time").scale is None


def test_committed_span_row_is_scored_in_steps(real):
    assert real.row("ci_step_span").scale == 25.0
