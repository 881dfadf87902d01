# gridtrim-pga

CONFIG := signoff/gridtrim.toml
CORNERS := tt slow_cold fast_hot
BENCHES := trim_search gain stability bandwidth powerup typ stress startup noise swing model
SEEDS ?= 20
IVERILOG ?= iverilog
PYTHON ?= python3

LOGIC := build/rtl/calctl.vvp

LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
CORE_GDS := build/gds/opamp.gds

.PHONY: typ corners mc test rtl logic model drift mc-long slow-ramp settle-zero crossings floor datasheet clean gds core rules layout-picture

# whole amplifier on transistors at 27 C: power-up, calibration, 24 dB step
typ: $(LOGIC)
	signoff sim $(CONFIG) typ --corner tt

# every bench at each corner, without mismatch
corners: $(LOGIC)
	for corner in $(CORNERS); do \
	  for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 || exit 1; \
	  done; \
	done

# every bench at each corner with fixed-seed mismatch
mc: $(LOGIC)
	for corner in $(CORNERS); do \
	  for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --samples $(SEEDS) || exit 1; \
	  done; \
	done

# power-up with a 1 ms VDDA ramp and RST_N high from the start (outside CI)
slow-ramp: $(LOGIC)
	for corner in slow_cold fast_hot; do \
	  signoff sim benches/slowramp.toml slowramp --corner $$corner --samples 0 \
	    --out build/slowramp/$$corner || exit 1; \
	done

# the reset state settled from zero on a 1 us ramp, 20 mismatch samples a
# corner (outside CI); a run that stops is listed by signoff sim as failed
settle-zero: $(LOGIC)
	-signoff sim benches/longruns.toml settle_zero --corner tt,slow_cold,fast_hot --samples $(SEEDS) \
	  --out build/settle_zero

# each block's shortest bench once at the crossing corners (outside CI); a run
# that stops is recorded as failed, so the record is written in any case
CROSSINGS := ss_3v6_cold,ff_3v0_hot,ss_3v0_hot,ff_3v6_cold,sf,fs,res_wcs_cap_bcs,res_bcs_cap_wcs
CROSSING_BENCHES := stability bandwidth startup trim_search gain stress swing
crossings: $(LOGIC)
	-signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	  --out build/crossings
	git describe --always --dirty --abbrev=7 > build/crossings/revision.txt
	$(PYTHON) doc/crossings.py

# headroom floor at slow_cold, VDDA stepped down from 3.0 V (outside CI); the
# record is written whether the floor is met or not
floor: gds
	mkdir -p build
	git describe --always --dirty --abbrev=7 > build/floor-revision.txt
	-signoff sim benches/floor.toml floor --corner slow_cold --samples $(SEEDS) -j 3 --out build/floor
	$(PYTHON) doc/floor.py

# characterisation at the three corners, the plots and the tables of
# doc/datasheet.md (outside CI); DATASHEET_FLAGS=--reuse keeps finished runs
DATASHEET_FLAGS ?=
datasheet: $(LOGIC) gds
	$(PYTHON) doc/datasheet.py $(DATASHEET_FLAGS)

rtl: $(LOGIC)

# Icarus reset test, Verilator bench, then the routed OpenROAD flow
logic:
	$(PYTHON) benches/reset_test.py
	$(PYTHON) benches/logic_bench.py
	$(MAKE) flow

$(LOGIC): rtl/calctl.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

# the drawn op amp core; always redrawn, it takes a second
gds:
	$(LAYOUT_PYTHON) layout/opamp.py $(CORE_GDS)

# DRC, LVS, extraction and the core's own bench, then the op amp's benches of the
# whole amplifier on the extracted netlist at the three corners
core: $(LOGIC) gds rules
	signoff run signoff/opamp.toml
	signoff sim $(CONFIG) stability bandwidth trim_search --corner tt,slow_cold,fast_hot --samples 0 \
	  --out build/core

# own margins of LU.b and the wide-metal spacing rules; fails on a negative one
rules: gds
	$(LAYOUT_PYTHON) layout/rule_margins.py $(CORE_GDS)

layout-picture: gds
	$(LAYOUT_PYTHON) layout/render.py $(CORE_GDS) doc/opamp_layout.png

# the Verilog-A model compiled, fitted to block runs and compared at the three corners
OSDI := build/model/gridtrim.osdi
$(OSDI): model/gridtrim.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

model: $(OSDI) gds
	signoff sim $(CONFIG) model --corner tt,slow_cold,fast_hot --samples 0 --out build/modelfit

# long records on the model, written into doc/ whether they pass or not (outside CI)
drift: $(OSDI) gds
	$(PYTHON) doc/long_records.py drift

mc-long: $(OSDI) gds
	$(PYTHON) doc/long_records.py mc

# the logic through the stock OpenROAD flow into build/flow, three figures on stdout
.PHONY: flow
flow:
	SIGNOFF_DIR= $(PYTHON) flow/run.py

spice/trimdac.spice: spice/trimdac.py
	$(PYTHON) $<

# both sign-off runs go ahead whatever the first one says, then the pending
# list; the revision is kept beside the run's values for the datasheet
test: $(LOGIC) $(OSDI) gds
	$(PYTHON) -m pytest -q tests
	$(LAYOUT_PYTHON) layout/rule_margins.py $(CORE_GDS)
	status=0; \
	revision=$$(git describe --always --dirty --abbrev=7); \
	signoff run $(CONFIG) || status=1; \
	echo "$$revision" > build/signoff/gridtrim/revision.txt; \
	signoff run signoff/opamp.toml || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
