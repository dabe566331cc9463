# ------------------------------------------------------------------------------
# Makefile   Build, simulate and sign off majvref
# ------------------------------------------------------------------------------

CORNER ?= tt
TEMP   ?= 27
VDD    ?= 1.8
PYTHON ?= python3
CONFIG := signoff/majvref.toml

# Process corner to sign-off corner
corner_tt      := tt
corner_ss      := ss_cold
corner_ff      := ff_hot
corner_ss_cold := ss_cold
corner_ff_hot  := ff_hot
signoff_corner  = $(or $(corner_$(CORNER)),$(error CORNER '$(CORNER)' is not a corner of majvref: use tt, ss or ff))

.PHONY: all setup logic sim psrr tester test signoff nominal clean

all: logic

# ------------------------------------------------------------------------------
# Unlock decoder, Yosys to the kit's cells, then a SPICE netlist
# ------------------------------------------------------------------------------
LOGIC_SPICE := build/logic/majvref_unlock.spice

logic: $(LOGIC_SPICE)

$(LOGIC_SPICE): rtl/majvref_unlock.sv scripts/synth_unlock.tcl scripts/unlock_spice.py
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth_unlock.log -c scripts/synth_unlock.tcl
	$(PYTHON) scripts/unlock_spice.py build/logic/majvref_unlock.json -o $@

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
sim: logic
	signoff sim $(CONFIG) vref idd --corner $(signoff_corner) --at temp=$(TEMP) --at vdd=$(VDD) --samples 0

psrr: logic
	signoff sim $(CONFIG) psrr --corner $(signoff_corner) --at temp=$(TEMP) --samples 0

# One die through the production procedure, without mismatch
tester: logic
	signoff sim $(CONFIG) trim --corner $(signoff_corner) --samples 0 --out build/tester
	cp build/tester/spec/trim/$(signoff_corner)/trim_code.txt build/tester/trim_code.txt
	@echo "chosen trim code $$(cat build/tester/trim_code.txt), in build/tester/trim_code.txt"

# Nominal VREF, recorded once from the typical run of the vref bench
nominal: logic
	$(PYTHON) scripts/record_nominal.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

signoff: logic
	signoff run $(CONFIG)

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest

clean:
	rm -rf build
