PYTHON ?= python3
VENV := .venv
HDL21_VENV := .venv-hdl21

# hdl21 7.0.0 installs on Python 3.12 at most and the library needs 3.11, so the Hdl21
# environment takes the first of these interpreters that is 3.11 or 3.12
HDL21_VERSIONS := 3.11 3.12
HDL21_INTERPRETERS ?= python3.12 python3.11 python3
HDL21_BASE = $(shell tools/find_python "$(HDL21_VERSIONS)" $(HDL21_INTERPRETERS))
KIT := $(PDK_ROOT)/ihp-sg13g2
export KLAYOUT_PATH := $(KIT)/libs.tech/klayout

CELLS := inverter_pair_test current_mirror_test resistor_string_test cap_array_test guard_ring_test
CONFIGS := primitives nbti_sensor
WORKERS ?= $(shell nproc)
RING_CELLS := inverter_pair_test current_mirror_test resistor_string_test nbti_sensor

GDS := $(CELLS:%=build/gds/%.gds) build/gds/nbti_sensor.gds
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LIBRARY := $(shell find tabcell -name '*.py' -o -name '*.toml')

.PHONY: all test check-rings sizing-check stress-bias signoff check clean

BLOCK_NETLISTS := build/netlist/nbti_sensor.spice build/netlist/nbti_half.spice

all: $(VENV)/installed $(HDL21_VENV)/installed $(GDS) $(NETLISTS) $(BLOCK_NETLISTS)

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

$(HDL21_VENV)/installed: pyproject.toml
	$(if $(HDL21_BASE),,$(error the Hdl21 environment needs Python 3.11 or 3.12, and none of $(HDL21_INTERPRETERS) is one))
	$(HDL21_BASE) -m venv $(HDL21_VENV)
	$(HDL21_VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[netlist]'
	touch $@

# The kit's PCell library writes its preprocessed modules to fixed names in the temporary
# folder and removes them, so KLayout runs that start together, as signoff's fault builds
# do, each get a temporary folder of their own.
build/gds/%.gds: tools/draw.py $(LIBRARY) $(VENV)/installed
	$(VENV)/bin/python -m tabcell.cells check $*
	scratch=$$(mktemp -d) && TMPDIR=$$scratch klayout -zz -r tools/draw.py -rd cell=$* -rd output=$@; \
	status=$$?; rm -rf $$scratch; exit $$status

build/netlist/%.spice: tools/netlist.py $(LIBRARY) $(HDL21_VENV)/installed
	$(HDL21_VENV)/bin/python tools/netlist.py $* $@

build/netlist/nbti_sensor.spice build/netlist/nbti_half.spice: build/netlist/%.spice: $(LIBRARY) $(HDL21_VENV)/installed
	$(HDL21_VENV)/bin/python -m tabcell.blocks.nbti_sensor --cell $* $@

test: all
	$(VENV)/bin/python -m pytest -q

check-rings: $(RING_CELLS:%=build/gds/%.gds) $(VENV)/installed
	$(VENV)/bin/python -m tabcell.checks.rings $(RING_CELLS:%=build/gds/%.gds)

sizing-check: all
	$(VENV)/bin/python -m tabcell.sizing --check --workers $(WORKERS)

# the flat netlist that signoff extracts from the layout and simulates
build/extracted/nbti_sensor.spice: build/gds/nbti_sensor.gds build/netlist/nbti_sensor.spice signoff/nbti_sensor.toml
	signoff extract signoff/nbti_sensor.toml nbti_sensor

stress-bias: build/netlist/nbti_sensor.spice build/extracted/nbti_sensor.spice $(VENV)/installed
	$(VENV)/bin/python -m tabcell.benches.stress_bias build/netlist/nbti_sensor.spice
	$(VENV)/bin/python -m tabcell.benches.stress_bias build/extracted/nbti_sensor.spice --schematic build/netlist/nbti_sensor.spice

signoff: all
	$(foreach config,$(CONFIGS),signoff run signoff/$(config).toml &&) true

check:
	@tools/timed build $(MAKE) --no-print-directory all
	@tools/timed check-rings $(MAKE) --no-print-directory check-rings
	@tools/timed pytest $(MAKE) --no-print-directory test
	@tools/timed sizing-check $(MAKE) --no-print-directory sizing-check
	@tools/timed stress-bias $(MAKE) --no-print-directory stress-bias
	@tools/timed signoff-primitives signoff run signoff/primitives.toml
	@tools/timed signoff-nbti_sensor signoff run signoff/nbti_sensor.toml
	@tools/timed offsets $(VENV)/bin/python -m tabcell.benches.offsets
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending

clean:
	rm -rf build
