# ------------------------------------------------------------------
# Makefile  build, run and test the cisar macro
# ------------------------------------------------------------------

CORNER  ?= tt
VDD     ?= 1.2
TEMP    ?= 27
SAMPLES ?= 30
CAL_CORES ?= 1

CONFIG  := signoff/cisar.toml
COMPARATOR_CONFIG := signoff/comparator.toml
BUILD   := build
VENV    := $(BUILD)/venv
PYTHON  := $(VENV)/bin/python
COSIM   := $(BUILD)/cosim/cisar_cosim.so
PROBE   := $(BUILD)/cosim/probe/convert_probe.so
LAYOUT  := $(BUILD)/layout/comparator.gds
EXTRACTED := $(BUILD)/extracted/comparator.spice
REDUCED := $(BUILD)/extracted/comparator_reduced.spice
FINGERS := $(BUILD)/extracted/comparator_fingers.spice
DAC_CONFIG := signoff/cdac_half.toml
DAC_LAYOUT := $(BUILD)/layout/cdac_half.gds
DAC_EXTRACTED := $(BUILD)/extracted/cdac_half.spice
DAC_REDUCED := $(BUILD)/extracted/cdac_half_reduced.spice

# The layout scripts need the klayout module and the kit's PCells. The
# PCell library writes and removes /tmp/via_stack_code_pre.py as it
# loads, so two drawings at once (the sign-off's fault builds run side
# by side) broke one of them. They take turns on a lock beside it.
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
PCELL_LOCK := flock /tmp/sg13g2-pcell.lock

.PHONY: all cosim venv convert convert-mc cal-mc model comp-layout dac-layout pex pex-fingers crossings plots datasheet test pytest signoff clean

all: cosim venv $(REDUCED) $(FINGERS) $(DAC_REDUCED)

# ------------------------------------------------------------------
# Build
# ------------------------------------------------------------------

cosim: $(COSIM) $(PROBE)

# vlnggen names the library after the wrapper and builds in the
# current folder. The convert bench's library has a folder of its own
# below, so each rule clears only its own output.
$(COSIM): rtl/cisar_cosim.v rtl/cisar_ctrl.sv
	rm -rf $(BUILD)/cosim/cisar_cosim.so $(BUILD)/cosim/cisar_cosim_obj_dir $(BUILD)/cosim/vlnggen.log
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen $(abspath rtl/cisar_cosim.v) $(abspath rtl/cisar_ctrl.sv) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $@

# the same controller with the trip-point probe of the convert bench
$(PROBE): benches/convert_probe.v rtl/cisar_cosim.v rtl/cisar_ctrl.sv
	rm -rf $(dir $@) && mkdir -p $(dir $@)
	cd $(dir $@) && ngspice vlnggen $(abspath benches/convert_probe.v) $(abspath rtl/cisar_cosim.v) \
	  $(abspath rtl/cisar_ctrl.sv) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $@

venv: $(PYTHON)

$(LAYOUT): layout/comparator.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "make: set KLAYOUT_PYTHON or PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	mkdir -p $(dir $@)
	$(PCELL_LOCK) $(KLAYOUT_PYTHON) layout/comparator.py $@

# Magic's extraction, matched against the schematic by signoff, then
# with its parallel fingers merged: the netlist that every bench holding
# the comparator simulates. The unmerged fingers, with Magic's zero
# junction areas kept, are written beside it to check the merge.
$(REDUCED) $(FINGERS) &: $(LAYOUT) layout/reduce.py circuits/comparator.sp circuits/comparator_pair.sp
	signoff extract -D comparator_netlist= $(COMPARATOR_CONFIG) comparator
	python3 layout/reduce.py $(EXTRACTED) $(REDUCED) $(FINGERS)

# The DAC half, drawn and extracted the same way. Its couplings under
# 0.1 fF go to vss at both ends, but those of top and lsbtop, which
# took a sixth off the converter run's time at ss with the same codes
# (note "Converter run time on the drawn DAC").
$(DAC_LAYOUT): layout/cdac_half.py layout/dac_switch.py circuits/cdac_half.sp circuits/dac_switch.sp
	@test -n "$(KLAYOUT_PYTHON)" || { echo "make: set KLAYOUT_PYTHON or PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	mkdir -p $(dir $@)
	$(PCELL_LOCK) $(KLAYOUT_PYTHON) layout/cdac_half.py $@

$(DAC_REDUCED): $(DAC_LAYOUT) layout/reduce.py circuits/cdac_half.sp circuits/dac_switch.sp
	signoff extract -D dac_netlist= $(DAC_CONFIG) cdac_half
	python3 layout/reduce.py --ground 0.1f top,lsbtop $(DAC_EXTRACTED) $(DAC_REDUCED)

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

convert: all
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(CONFIG) convert --corner $(CORNER) --samples 0 --at vdd=$(VDD) --at temp=$(TEMP)

# The whole converter with mismatch at the corners of its mismatch
# rows, outside CI. Each sample is a whole convert run, about 15
# minutes of CPU at ff and 20 at ss.
MC_CORNERS ?= ss,ff
MC_SAMPLES ?= 8
MC_CORES   ?= 1
MC_OUT     ?= $(BUILD)/convert-mc

convert-mc: all
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(CONFIG) convert --corner $(MC_CORNERS) --samples $(MC_SAMPLES) \
	  --out $(MC_OUT) -j $(MC_CORES)

# SEED draws another fixed set of samples; CI uses the default draw.
SEED ?=

cal-mc: CORNER = ff
cal-mc: TEMP = 125
cal-mc: VDD = 1.32
cal-mc: all
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(CONFIG) calibrate --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --samples $(SAMPLES) $(if $(SEED),--seed $(SEED)) $(if $(CAL_OUT),--out $(CAL_OUT)) -j $(CAL_CORES)

# The model fitted to one corner's block runs, at that corner's own
# supply and temperature
model: all
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(CONFIG) model --corner $(CORNER)

# Comparator layout: KLayout DRC and netgen LVS, then the Magic
# extraction and the resolve bench on the extracted netlist.
comp-layout: $(LAYOUT) venv
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run $(COMPARATOR_CONFIG) --only drc,lvs

# DAC layout: KLayout DRC and netgen LVS
dac-layout: $(DAC_LAYOUT) venv
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run $(DAC_CONFIG) --only drc,lvs

# Both extractions, with the resolve bench on the comparator's and the
# DAC step bench on the DAC's
pex: $(REDUCED) $(DAC_REDUCED) venv
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(COMPARATOR_CONFIG) resolve --corner ss
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(DAC_CONFIG) dac_step --corner ss

# The same resolve run on the unmerged fingers
PEX_FINGERS_OUT ?= $(BUILD)/pex-fingers

pex-fingers: $(FINGERS) venv
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(COMPARATOR_CONFIG) resolve --corner ss \
	  --out $(PEX_FINGERS_OUT) -D comparator_netlist=$(FINGERS)

# Corner crossings, outside CI: about 3 hours of CPU.
CROSSINGS_CORES ?= 2

crossings: all
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run crossings/crossings.toml -j $(CROSSINGS_CORES) --out $(BUILD)/crossings

# The datasheet's plots and the datasheet itself, from the records and
# figures that make test's sign-off run leaves
SPEC := $(BUILD)/signoff/cisar/spec

plots: venv
	$(PYTHON) doc/plots/residue.py $(SPEC)/convert/tt
	$(PYTHON) doc/plots/wake.py $(SPEC)/convert/tt
	$(PYTHON) doc/plots/model.py $(SPEC)/model/tt
	$(PYTHON) doc/plots/offset.py $(SPEC)/values.csv

datasheet: plots
	$(PYTHON) doc/datasheet.py $(BUILD)/signoff doc/datasheet.md

# ------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: all
	PATH=$(abspath $(VENV))/bin:$$PATH sh -c 'status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; done; exit $$status'

test: pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
