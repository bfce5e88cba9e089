# laurel-slope: the column slice of a hybrid CI/SS ADC and its sizing tool.
# `make` runs the main job on the committed sizes: netlists, layout, signoff.
PY ?= $(if $(wildcard .venv/bin/python),$(CURDIR)/.venv/bin/python,python3)
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# Cells drawn so far (architecture 1.2 lists five).
DRAWN := sa_ci_cell dm_comparator
CONFIG := signoff/column_adc.toml

.PHONY: all netlists layout test signoff budget bench size mc clean
all: netlists layout signoff

netlists:
	$(PY) -m sizer.cli netlists

# Always rebuilt: a patched layout script must reach the GDS.
layout:
	@mkdir -p build/gds build/mag
	@for c in $(DRAWN); do \
	  echo "magic: layout/$$c.tcl -> build/gds/$$c.gds"; \
	  (cd build/mag && CELL=$$c ROOT=$(CURDIR) magic -dnull -noconsole -rcfile $(MAGICRC) \
	     $(CURDIR)/layout/$$c.tcl > $$c.log 2>&1 < /dev/null) || { tail -30 build/mag/$$c.log; exit 1; }; \
	  test -s build/gds/$$c.gds || { echo "no build/gds/$$c.gds"; tail -30 build/mag/$$c.log; exit 1; }; \
	done

test:
	$(PY) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

budget:
	$(PY) -m sizer.cli budget

# make bench NAME=ci_steps [ARGS="--netlist extracted --samples 40"]
bench:
	@test -n "$(NAME)" || { echo "make bench NAME=<deck of benches/>"; exit 1; }
	$(PY) -m sizer.cli bench $(NAME) $(ARGS)

# make mc N=40 [NETLIST=schematic]: dm_comparator's trip difference over N mismatch samples
# (20 to 60, fixed seeds), on signoff's last extraction unless NETLIST says otherwise
N ?= 40
NETLIST ?= extracted
mc:
	@test "$(N)" -ge 20 -a "$(N)" -le 60 2>/dev/null || { echo "make mc N=20..60"; exit 1; }
	$(PY) -m sizer.cli bench autozero --samples $(N) --netlist $(NETLIST) --corners tt_27C_1v80

# make size TRIALS=N [ARGS="--passes 3 --around 0.1" or "--storage URL --study NAME --worker I"]:
# Optuna trials from the committed sizes, on the schematic annotated from the last extraction
TRIALS ?= 2
size:
	$(PY) -m sizer.cli size --trials $(TRIALS) $(ARGS)

clean:
	rm -rf build

# Design review R12: step against V_top over the span, with and without the cascode.
.PHONY: cascode-study
cascode-study:
	$(PY) scripts/cascode_study.py --jobs 4
