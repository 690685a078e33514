SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.ONESHELL:

VENV := .venv
PLOVT := $(VENV)/bin/plovt
PLAN := plans/default.json
LIB_CORNERS := typ_1p20V_25C typ_1p50V_25C typ_1p08V_85C
SLICE := build/slice

.PHONY: lib merge test clean fault-dllrq-feedback

# PYTHON ENVIRONMENT
$(VENV): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -e '.[test]'
	touch $(VENV)

# LIBRARIES
# The merge loop is written out here rather than called as $(MAKE) merge, because make -n
# runs any recipe that names $(MAKE) and would start the whole characterisation.
lib: $(VENV)
	corners="$(LIB_CORNERS)"
	$(PLOVT) characterise $(PLAN) --corners "$${corners// /,}"
	for corner in $(LIB_CORNERS); do
		$(PLOVT) merge "$$corner"
	done

merge: $(VENV)
	for corner in $(LIB_CORNERS); do
		$(PLOVT) merge "$$corner"
	done

# TESTS
# The first failing step ends the chain, but the open items are printed before its status
# is passed on.
test: $(VENV)
	@step() {
		local name=$$1 start=$$SECONDS status=0
		shift
		"$$@" || status=$$?
		echo "step $$name: $$((SECONDS - start)) s"
		return $$status
	}

	status=0
	rm -rf $(SLICE)
	step pytest $(VENV)/bin/python -m pytest -q -n 2 \
	&& step slice $(PLOVT) characterise $(PLAN) --cells sg13g2_dlhq_1 --corners typ_1p20V_25C --fresh \
		--lib $(SLICE)/lib --index lib/index --build $(SLICE) --runs $(SLICE)/runs \
	&& step corners $(VENV)/bin/python -m plovt.corners $(foreach corner,$(LIB_CORNERS),lib/$(corner)/plovt_$(corner).lib) \
	&& PATH="$$PWD/$(VENV)/bin:$$PATH" step signoff signoff run signoff/plovt.toml \
	|| status=$$?

	echo "open items (signoff/pending):"
	cat signoff/pending
	exit $$status

# FAULT BUILDS
# Run by signoff in a copy of the project with the fault's patch applied. python -m plovt, not the
# plovt script, so that the copy's own (patched) sources are imported and not the editable install's.
# The two tables that move past 8 ps at the unseen bench's drawn points (reports/fault_dllrq_feedback.md).
DLLRQ_FAULT_TABLES := recovery_rising_RESET_B_rise,removal_rising_RESET_B_rise

fault-dllrq-feedback:
	$(VENV)/bin/python -m plovt characterise $(PLAN) --cells sg13g2_dllrq_1 --corners typ_1p20V_25C \
		--tables $(DLLRQ_FAULT_TABLES) --fresh --build build/fault --runs build/fault/runs
	$(VENV)/bin/python -m plovt merge typ_1p20V_25C

clean:
	rm -rf build
