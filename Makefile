# pilaster build and checks

PYTHON ?= python3
VENV := .venv
SYSTEM_PATH := $(PATH)

# Put the venv first on PATH, because the sign-off bench calls python3 by name
export PATH := $(CURDIR)/$(VENV)/bin:$(SYSTEM_PATH)

# Run every ngspice simulation on one thread
export OMP_NUM_THREADS := 1

.PHONY: all check clean

all: $(VENV)/installed
	@echo "== Build layouts and netlists into build/"
	python -m pilaster.build --out build

# Create the venv with the system PATH, because the venv's own python3 comes first otherwise
$(VENV)/installed: pyproject.toml
	@echo "== Create the virtual environment $(VENV)"
	@PATH='$(SYSTEM_PATH)' $(PYTHON) -m venv $(VENV)
	@echo "== Install pilaster and its test tools"
	$(VENV)/bin/pip install -e '.[test]'
	touch $@

check: $(VENV)/installed
	@echo "== Run the unit tests"
	python -m pytest
	@echo "== Build layouts and netlists into build/"
	python -m pilaster.build --out build
	@echo "== Run the sign-off"
# Print the pending list after a failed run too, because it explains what is open
	signoff run signoff/fir4.toml; status=$$?; \
	echo "== Open items in signoff/pending"; \
	cat signoff/pending; \
	exit $$status

clean:
	@echo "== Remove build/"
	rm -rf build
