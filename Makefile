# dodrift build

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)
BUILD := build

CELLS := nor3_1 o211ai_2 mux2i_1 fa_1 xor2_1 inv_8 nand2_1 buf_1
# The CI sample: the faults need nor3_1, the aged path mux2i_1, o211ai_2 and xor2_1, and ABC's mapping nand2_1, buf_1
# and inv_8 (a two-input AND-class gate, a buffer and an inverter).
CI_CELLS := nor3_1 mux2i_1 o211ai_2 xor2_1 nand2_1 buf_1 inv_8
AGED := five_year_industrial ten_year_harsh
# fa_1 and inv_8 are built at the fresh corner only in this release.
AGED_CELLS := nor3_1 mux2i_1 o211ai_2 xor2_1 nand2_1 buf_1
PENDING ?= signoff/pending

.PHONY: all check venv libraries ci-libraries tests capacitance heldout slews sigma path map talk signoff pending clean

all: libraries
	$(PY) -m dodrift --build $(BUILD) prove slews --corners fresh --cells $(CELLS)
	$(PY) -m dodrift --build $(BUILD) prove slews --corners $(AGED) --cells $(AGED_CELLS)
	$(PY) -m dodrift --build $(BUILD) prove sigma --corners fresh $(AGED) --cells $(AGED_CELLS) --every-group -j $(JOBS)
	$(PY) -m dodrift --build $(BUILD) prove path --corners fresh $(AGED)
	$(PY) -m dodrift --build $(BUILD) prove map --corners fresh $(AGED) --cells $(CELLS) --aged-cells $(AGED_CELLS) \
	  --library '$(BUILD)/lib/{corner}.lib' --pending $(PENDING)
	$(PY) -m dodrift --build $(BUILD) talk --corners $(AGED)
	$(PY) -m dodrift --build $(BUILD) report --cells $(CELLS) --aged-corners $(AGED) --aged-cells $(AGED_CELLS) --made-by make
	@echo "--- $(PENDING)"
	$(PY) -m dodrift --build $(BUILD) pending --pending $(PENDING) --corners fresh --cells $(CELLS) \
	  --aged-corners $(AGED) --aged-cells $(AGED_CELLS)

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -e ".[test]"
	touch $@

venv: $(VENV)/installed

# Every aged corner starts from the fresh tables. One command builds every corner, and each cell goes on to its aged
# corners as soon as its fresh tables are written. The aged cells carry LVF at every corner, the fresh one included.
# A cell that lost an arc at a corner is left out of that corner's libraries whole, and every written library is then
# checked against the shipped cells' timing groups.
libraries: venv
	$(PY) -m dodrift --build $(BUILD) characterise --corner fresh $(AGED) --cells $(CELLS) --lvf $(AGED_CELLS) \
	  --fresh-only $(filter-out $(AGED_CELLS),$(CELLS)) -j $(JOBS)
	$(PY) -m dodrift --build $(BUILD) merge --corner fresh --cells $(CELLS)
	for corner in $(AGED); do \
	  $(PY) -m dodrift --build $(BUILD) merge --corner $$corner --cells $(AGED_CELLS) || exit 1; \
	done
	$(PY) -m dodrift --build $(BUILD) prove libraries --corners fresh --cells $(CELLS) --lvf $(AGED_CELLS) \
	  --merged '{build}/lib/{corner}.lib'
	$(PY) -m dodrift --build $(BUILD) prove libraries --corners $(AGED) --cells $(AGED_CELLS) --merged '{build}/lib/{corner}.lib'

ci-libraries: venv
	$(PY) -m dodrift --build $(BUILD) characterise --corner fresh $(AGED) --cells $(CI_CELLS) --lvf $(AGED_CELLS) \
	  --fresh-only $(filter-out $(AGED_CELLS),$(CI_CELLS)) -j $(JOBS)
	$(PY) -m dodrift --build $(BUILD) merge --corner fresh --cells $(CI_CELLS) --out $(BUILD)/lib/ci/fresh.lib
	for corner in $(AGED); do \
	  $(PY) -m dodrift --build $(BUILD) merge --corner $$corner --cells $(AGED_CELLS) --out $(BUILD)/lib/ci/$$corner.lib || exit 1; \
	done
	$(PY) -m dodrift --build $(BUILD) prove libraries --corners fresh --cells $(CI_CELLS) --lvf $(AGED_CELLS)
	$(PY) -m dodrift --build $(BUILD) prove libraries --corners $(AGED) --cells $(AGED_CELLS)

tests: venv
	$(PY) -m pytest -n $(JOBS)

capacitance: ci-libraries
	$(PY) -m dodrift --build $(BUILD) capacitance --corner fresh --cell nor3_1

# The merged library and the per-cell libraries are each read whole.
signoff: ci-libraries
	signoff run signoff/dodrift.toml
	signoff run signoff/dodrift_cells.toml

# Arcs that miss the direct runs are left out, and must stand on the list.
heldout: ci-libraries
	$(PY) -m dodrift --build $(BUILD) prove heldout --corners $(AGED) --cells $(AGED_CELLS) --pending $(PENDING) -j $(JOBS)

# One timing group of each timing sense per cell in CI; make all proves every group.
sigma: ci-libraries
	$(PY) -m dodrift --build $(BUILD) prove sigma --corners fresh $(AGED) --cells $(AGED_CELLS) -j $(JOBS)

slews: ci-libraries
	$(PY) -m dodrift --build $(BUILD) prove slews --corners fresh --cells $(CI_CELLS)
	$(PY) -m dodrift --build $(BUILD) prove slews --corners $(AGED) --cells $(AGED_CELLS)

# The aged path, timed by OpenSTA with the stage cells' proof libraries, against one ngspice deck of the corner's netlists
path: ci-libraries
	$(PY) -m dodrift --build $(BUILD) prove path --corners fresh $(AGED)

# c17 and the own design with each merged library, and each per-cell library with its own cell's function
map: ci-libraries
	$(PY) -m dodrift --build $(BUILD) prove map --corners fresh $(AGED) --cells $(CI_CELLS) --aged-cells $(AGED_CELLS) \
	  --pending $(PENDING)

# The talk's two comparisons on the path, reported only
talk: path
	$(PY) -m dodrift --build $(BUILD) talk --corners $(AGED)

pending: venv
	@echo "--- $(PENDING)"
	$(PY) -m dodrift --build $(BUILD) pending --pending $(PENDING) --corners fresh --cells $(CI_CELLS) \
	  --aged-corners $(AGED) --aged-cells $(AGED_CELLS)

check: ci-libraries tests capacitance heldout slews sigma path map talk signoff pending

clean:
	rm -rf $(BUILD)
