# ------------------------------------------------------------------
# Makefile  build, run and test the cisar macro
# ------------------------------------------------------------------

CORNER  ?= tt
VDD     ?= 1.2
TEMP    ?= 27
SAMPLES ?= 30

CONFIG  := signoff/cisar.toml
BUILD   := build
VENV    := $(BUILD)/venv
PYTHON  := $(VENV)/bin/python
COSIM   := $(BUILD)/cosim/cisar_cosim.so

.PHONY: all cosim venv convert cal-mc plots test pytest signoff clean

all: cosim venv

# ------------------------------------------------------------------
# Build
# ------------------------------------------------------------------

cosim: $(COSIM)

# vlnggen names the library after the wrapper and builds in the
# current folder.
$(COSIM): rtl/cisar_cosim.v rtl/cisar_ctrl.sv
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen $(abspath rtl/cisar_cosim.v) $(abspath rtl/cisar_ctrl.sv) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $@

venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

convert: all
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(CONFIG) convert --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP)

cal-mc: CORNER = ff
cal-mc: TEMP = 125
cal-mc: VDD = 1.32
cal-mc: all
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(CONFIG) calibrate --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --samples $(SAMPLES)

# The residue plot from a convert record, by default the one that
# make test's sign-off run leaves at typical.
RUN ?= $(BUILD)/signoff/cisar/spec/convert/tt

plots: venv
	$(PYTHON) doc/plots/residue.py $(RUN)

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
