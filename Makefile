# pilaster build and checks

PYTHON ?= python3
VENV := .venv
SYSTEM_PATH := $(PATH)

# Put the venv first on PATH, because the sign-off bench calls python3 by name
export PATH := $(CURDIR)/$(VENV)/bin:$(SYSTEM_PATH)

# Import the package from this tree, because sign-off builds patched copies of it
export PYTHONPATH := $(CURDIR)/src

# Run every ngspice simulation on one thread
export OMP_NUM_THREADS := 1

.PHONY: all cells geometry check clean

all: $(VENV)/installed
	@$(MAKE) --no-print-directory cells

# Create the venv with the system PATH, because the venv's own python3 comes first otherwise
$(VENV)/installed: pyproject.toml
	@echo "== Create the virtual environment $(VENV)"
	@PATH='$(SYSTEM_PATH)' $(PYTHON) -m venv $(VENV)
	@echo "== Install pilaster and its test tools"
	$(VENV)/bin/pip install -e '.[test]'
	touch $@

cells:
	@echo "== Build layouts, netlists and benches into build/"
	python3 -m pilaster.build --out build
	python3 -m pilaster.spice.benches --out build/benches

# Check every built block, reporting all of them before failing
geometry:
	@echo "== Check dummies, units and guard rings of every block"
	@status=0; \
	for gds in build/gds/*.gds; do \
	  echo "python3 -m pilaster.checks.geometry $$gds $${gds%.gds}.place.json"; \
	  python3 -m pilaster.checks.geometry $$gds $${gds%.gds}.place.json || status=1; \
	done; \
	exit $$status

check: $(VENV)/installed
	@echo "== Run the unit tests"
	python3 -m pytest
	@$(MAKE) --no-print-directory cells geometry
	@echo "== Run the sign-off"
# Print the pending list after a failed run too, because it explains what is open
	signoff run signoff/fir4.toml; status=$$?; \
	echo "== Compare the sign-off's mirror sigma with the hand calculation"; \
	python3 -m pytest -m after_signoff || status=1; \
	echo "== Open items in signoff/pending"; \
	cat signoff/pending; \
	exit $$status

clean:
	@echo "== Remove build/"
	rm -rf build
