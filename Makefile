# dodrift build

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)
BUILD := build

CELLS := nor3_1 o211ai_2 mux2i_1 fa_1 xor2_1 inv_8 nand2_1 buf_1
# The CI sample: the faults need nor3_1, the aged path mux2i_1, o211ai_2 and xor2_1, and mapping nand2_1 and buf_1.
CI_CELLS := nor3_1 mux2i_1 o211ai_2 xor2_1 nand2_1 buf_1
CORNERS := fresh
PENDING ?= signoff/pending

.PHONY: all check venv libraries ci-libraries tests capacitance signoff pending clean

all: libraries
	$(PY) -m dodrift --build $(BUILD) report --corner fresh --cells $(CELLS) --made-by make
	@echo "--- $(PENDING)"
	$(PY) -m dodrift --build $(BUILD) pending --pending $(PENDING) --corners $(CORNERS) --cells $(CELLS)

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -e ".[test]"
	touch $@

venv: $(VENV)/installed

libraries: venv
	for corner in $(CORNERS); do \
	  $(PY) -m dodrift --build $(BUILD) characterise --corner $$corner --cells $(CELLS) -j $(JOBS) && \
	  $(PY) -m dodrift --build $(BUILD) merge --corner $$corner --cells $(CELLS) || exit 1; \
	done

ci-libraries: venv
	for corner in $(CORNERS); do \
	  $(PY) -m dodrift --build $(BUILD) characterise --corner $$corner --cells $(CI_CELLS) -j $(JOBS) && \
	  $(PY) -m dodrift --build $(BUILD) merge --corner $$corner --cells $(CI_CELLS) --out $(BUILD)/lib/ci/$$corner.lib || exit 1; \
	done

tests: venv
	$(PY) -m pytest

capacitance: ci-libraries
	$(PY) -m dodrift --build $(BUILD) capacitance --corner fresh --cell nor3_1

# The merged library and the per-cell libraries are each read whole.
signoff: ci-libraries
	signoff run signoff/dodrift.toml
	signoff run signoff/dodrift_cells.toml

pending: venv
	@echo "--- $(PENDING)"
	$(PY) -m dodrift --build $(BUILD) pending --pending $(PENDING) --corners $(CORNERS) --cells $(CI_CELLS)

check: ci-libraries tests capacitance signoff pending

clean:
	rm -rf $(BUILD)
