# nenuphar-clock

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/nenuphar.toml
RTL := $(sort $(wildcard rtl/*.sv))
BUILD := build

.PHONY: all lint cosim check test signoff lock loop-corners loop-step area model logic flow power bands phase-noise wires crossings clean

all: lint cosim

# RTL lint
lint: $(RTL)
	verilator --lint-only -Wall --top-module pll_logic $(RTL)
	verilator --lint-only -Wall --top-module loop_core $(RTL)

# co-simulation model of the logic
cosim: $(BUILD)/cosim/.built

$(BUILD)/cosim/.built: $(RTL) bench/cosim/loop_core_cosim.sv nenuphar/cosim.py
	$(PYTHON) -m nenuphar.cosim $(BUILD)/cosim
	touch $@

test:
	$(PYTHON) -m pytest -q tests

# Every bench starts at once. signoff starts benches in the order of the rows, and with
# eight slots the third loop bench, and with nine the cycles and model benches, waited behind
# the dco and tdc benches. The loop bench's settling script raises its own priority, because
# its settling run is the longest chain of runs and would otherwise get a fair share only.
signoff:
	$(SIGNOFF) run -j 16 $(CONFIG)

check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# typical-corner loop
lock:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) bench/plot_lock.py build/signoff/nenuphar.sim.loop/spec/loop/tt doc/lock_transient.png

clean:
	rm -rf $(BUILD)

# loop bench with every block as transistors at the extreme corners, at 400 MHz as in CI,
# one run at a time (CI runs the fitted oscillator and divider there)
LOOP_CORNERS := $(BUILD)/loop_corners
loop-corners:
	LOOP_MODE=transistors $(SIGNOFF) sim $(CONFIG) loop --corner ss_hot --out $(LOOP_CORNERS)/ss_hot -j 1
	LOOP_MODE=transistors $(SIGNOFF) sim $(CONFIG) loop --corner ff_cold --out $(LOOP_CORNERS)/ff_cold -j 1

# typical loop bench at a 1 ps largest step against the 2 ps of CI
loop-step:
	LOOP_MAX_STEP_PS=1 $(SIGNOFF) sim $(CONFIG) loop --corner tt --out $(BUILD)/loop_step -j 1

# area estimate of the analog blocks from their netlists
area:
	$(PYTHON) -m nenuphar.area --rst doc/analog_area.rst

# model bench at every corner
model:
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_hot,ff_cold

# logic bench, once
logic:
	$(PYTHON) bench/logic.py

# stock flow of the logic on asap7 at both corners, FLOW_CORES threads (8 unless set)
flow:
	$(PYTHON) bench/flow.py

# locked and standby power at typical, the logic's from the flow's routed results
power:
	$(SIGNOFF) sim $(CONFIG) power --corner tt

# band ranges at typical
bands:
	$(SIGNOFF) sim $(CONFIG) dco --corner tt
	$(PYTHON) bench/plot_bands.py build/signoff/nenuphar.sim.dco/spec/dco/tt doc/dco_bands.png

# phase noise by source at the worst jitter corner
NOISE_CORNER ?= ff_cold
phase-noise:
	$(SIGNOFF) sim $(CONFIG) model --corner $(NOISE_CORNER)
	$(PYTHON) bench/plot_phase_noise.py build/signoff/nenuphar.sim.model/spec/model/$(NOISE_CORNER) doc/phase_noise.png

# every transistor bench with doubled wire loads, against the normal runs in BASELINE
BASELINE ?= $(BUILD)/signoff/nenuphar
WIRE_JOBS ?= 4
wires:
	$(PYTHON) bench/wires.py $(BASELINE) --jobs $(WIRE_JOBS)

# each block's shortest bench at the crossings of the specification's ranges
crossings:
	$(PYTHON) bench/crossings.py
