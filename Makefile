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
process_tt      := tt
process_ss      := ss
process_ff      := ff
process_ss_cold := ss
process_ff_hot  := ff
signoff_corner  = $(or $(corner_$(CORNER)),$(error CORNER '$(CORNER)' is not a corner of majvref: use tt, ss or ff))

.PHONY: all setup layout extract logic sim psrr psrr-paths tester crossings curves test signoff nominal clean

all: logic layout

# ------------------------------------------------------------------------------
# Unlock decoder, Yosys to the kit's cells, then a SPICE netlist
# ------------------------------------------------------------------------------
LOGIC_SPICE := build/logic/majvref_unlock.spice

logic: $(LOGIC_SPICE)

$(LOGIC_SPICE): rtl/majvref_unlock.sv scripts/synth_unlock.tcl scripts/unlock_spice.py
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth_unlock.log -c scripts/synth_unlock.tcl
	$(PYTHON) scripts/unlock_spice.py build/logic/majvref_unlock.json -o $@

# Decoder testbench on the RTL and the synthesised gates, outside signoff
.PHONY: logic-bench
logic-bench: logic
	bash benches/logic.sh

# ------------------------------------------------------------------------------
# Unlock decoder through the stock OpenROAD flow, in build/flow
# ------------------------------------------------------------------------------
.PHONY: flow

flow:
	bash scripts/flow_unlock.sh

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/majvref_core.tcl

# LVS match and extraction, then the core's own bench on the extracted netlist
extract: layout
	signoff extract signoff/majvref_core.toml majvref_core
	signoff sim signoff/majvref_core.toml core --corner $(signoff_corner) --samples 0

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
sim: logic layout
	signoff sim $(CONFIG) vref idd --corner $(signoff_corner) --at temp=$(TEMP) --at vdd=$(VDD) --samples 0

psrr: logic layout
	signoff sim $(CONFIG) psrr --corner $(signoff_corner) --at temp=$(TEMP) --samples 0

# Rejection path products, schematic only, through the kit's full library
psrr-paths: logic
	@test -n "$(process_$(CORNER))" || { echo "psrr-paths: CORNER '$(CORNER)' is not a corner of majvref: use tt, ss or ff" >&2; exit 1; }
	mkdir -p build/psrr_paths
	{ head -n 1 benches/psrr_paths.sp; \
	  echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $(process_$(CORNER))"; \
	  echo ".temp $(TEMP)"; echo ".param vdd = $(VDD)"; \
	  tail -n +2 benches/psrr_paths.sp | sed 's|\$$ROOT|$(CURDIR)|g'; } > build/psrr_paths/run.sp
	cd build/psrr_paths && echo "set num_threads=1" > .spiceinit && ngspice -b run.sp > run.log 2>&1
	@grep -E "^(i_core_na|path_|psrr_db)" build/psrr_paths/run.log || { echo "psrr-paths: no figures, see build/psrr_paths/run.log" >&2; exit 1; }

# One die through the production procedure, VREF and then VBOR, without mismatch
tester: logic layout
	signoff sim $(CONFIG) trim --corner $(signoff_corner) --samples 0 --out build/tester
	cp build/tester/spec/trim/$(signoff_corner)/trim_code.txt build/tester/trim_code.txt
	cp build/tester/spec/trim/$(signoff_corner)/vbor_code.txt build/tester/vbor_code.txt
	@echo "chosen trim code $$(cat build/tester/trim_code.txt), in build/tester/trim_code.txt"
	@echo "chosen VBOR code $$(cat build/tester/vbor_code.txt), in build/tester/vbor_code.txt"

# Crossings of supply, temperature and passives, and the skewed corners,
# recorded outside CI. Each run's figures go to build/crossings/CORNER/BENCH.txt.
CROSSINGS        := ss_cold_high_vdd ff_hot_low_vdd ss_cold_low_passives ff_hot_high_passives sf fs
CROSSING_BENCHES := vref idd startup psrr line reset loop pad

crossings: logic layout
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    mkdir -p build/crossings/$$corner; \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	      --out build/crossings/$$corner/$$bench > build/crossings/$$corner/$$bench.txt 2>&1; \
	    head -n 1 build/crossings/$$corner/$$bench.txt; \
	  done; \
	done
	@for corner in sf fs; do \
	  signoff sim benches/crossings.toml trim --corner $$corner --samples 0 \
	    --out build/crossings/$$corner/trim > build/crossings/$$corner/trim.txt 2>&1; \
	  head -n 1 build/crossings/$$corner/trim.txt; \
	done

# ------------------------------------------------------------------------------
# Verilog-A model
# ------------------------------------------------------------------------------
# Fitted from block runs at each corner and compared with the drawn core; each
# corner's fit lands in build/model/CORNER/spec/model/CORNER.
MODEL_CORNERS := tt ss_cold ff_hot

.PHONY: model model-record
model: logic layout
	mkdir -p build/model
	openvaf model/majvref.va -o build/model/majvref.osdi
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/model/$$corner \
	    > build/model/$$corner.txt 2>&1; \
	  head -n 1 build/model/$$corner.txt; \
	  test -f build/model/$$corner/spec/model/$$corner/model_card.spice \
	    || { echo "model: no fit at $$corner, see build/model/$$corner.txt" >&2; exit 1; }; \
	done

# VREF and VBOR against every code and temperature, too long for CI, from the fits
model-record: model
	$(PYTHON) model/record.py

# Datasheet curves at the three corners on the extracted core, outside CI. The
# folder is emptied first so that a failed run leaves no old waveform behind.
# Drift runs at the code that the production tester chooses at 27 C at each
# corner. signoff names the tester's run folder after --at temp=27.
CURVE_CORNERS := tt ss_cold ff_hot
CURVE_BENCHES := temperature supply rejection startup pad noise output

curves: logic layout
	rm -rf build/curves
	@for corner in $(CURVE_CORNERS); do \
	  mkdir -p build/curves/$$corner; \
	  for bench in $(CURVE_BENCHES); do \
	    signoff sim benches/curves.toml $$bench --corner $$corner --samples 0 \
	      --out build/curves/$$corner/$$bench > build/curves/$$corner/$$bench.log 2>&1; \
	    head -n 1 build/curves/$$corner/$$bench.log; \
	  done; \
	  signoff sim $(CONFIG) trim --corner $$corner --samples 0 --at temp=27 \
	    --out build/curves/$$corner/tester > build/curves/$$corner/tester.log 2>&1; \
	  head -n 1 build/curves/$$corner/tester.log; \
	  code_file=build/curves/$$corner/tester/spec/trim/$${corner}_temp_27.0/trim_code.txt; \
	  code=$$(cat $$code_file 2>/dev/null); \
	  case "$$code" in \
	    [0-9]|1[0-5]) \
	      echo $$code > build/curves/$$corner/trim_code.txt; \
	      signoff sim benches/curves.toml drift --corner $$corner --samples 0 --at tester_code=$$code \
	        --out build/curves/$$corner/drift > build/curves/$$corner/drift.log 2>&1; \
	      head -n 1 build/curves/$$corner/drift.log;; \
	    *) \
	      echo "curves: $$code_file is missing or holds no code from 0 to 15, so drift was not run at $$corner" >&2;; \
	  esac; \
	done
	$(PYTHON) doc/plot_curves.py

# Nominal VREF, recorded once from the typical run of the vref bench
nominal: logic
	$(PYTHON) scripts/record_nominal.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

signoff: logic layout
	signoff run signoff/majvref_core.toml
	signoff run $(CONFIG)

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest numpy matplotlib

clean:
	rm -rf build
