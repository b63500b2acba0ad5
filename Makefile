PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
DEVICE_CORNERS := tt:tt:27 ss_cold:ss:0 ff_hot:ff:70

.PHONY: all test unit layout layout-png plots signoff configs sim device-op crossings trim-check trim-mismatch strap-vmin fine-check fine-memory fine-mismatch solver-check clean

# the drawn core and the logic's netlist, which every transistor bench simulates
GDS := build/layout/xco_core.gds
LOGIC := build/logic/tank_ctrl.vvp

all: test

# unit tests, the drawn core, the logic's netlist for the lo bench, then every configuration
test: unit layout ctrl-netlist signoff

unit:
	$(PYTHON) -m pytest -q tests

# xco_core drawn by Magic into build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
define draw_layout
	@mkdir -p build/layout
	@rm -f $(GDS)
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/xco_core.tcl > draw.log 2>&1 </dev/null
	@test -s $(GDS) || { echo "layout: no GDS written, see build/layout/draw.log"; exit 1; }
	@grep 'strap:\|xco_core:' build/layout/draw.log
endef

# make layout always redraws; the file rule serves the targets that need a drawn core
layout:
	$(draw_layout)

$(GDS): $(wildcard layout/*.tcl)
	$(draw_layout)

# picture of the drawn core for the datasheet
layout-png: $(GDS)
	$(PYTHON_EXE) scripts/layout_png.py --gds $(GDS) --cell xco_core --out doc/layout.png

# datasheet plots from the run folder of a signoff run of the whole LO
RUN ?= build/signoff/gentle_tank
plots:
	$(PYTHON) scripts/plots.py --run $(RUN) --netlist "extracted core" --out doc

signoff: $(GDS) $(LOGIC)
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# the configurations that make signoff runs, for .ci/run
configs:
	@echo $(SIGNOFF_CONFIGS)

# seconds of each bench in the run folders of make signoff, or of RUNS="folder ..."
RUNS ?= $(patsubst signoff/%.toml,build/signoff/%,$(SIGNOFF_CONFIGS))
.PHONY: bench-time
bench-time:
	@$(PYTHON) scripts/bench_time.py $(RUNS)

# the whole LO at typical: frequency, amplitude and power
sim: $(GDS) $(LOGIC)
	signoff sim signoff/gentle_tank.toml lo --corner tt --at code=32 --samples 0

# one native device at VGS = VDS, L = 0.5 and 0.65 um, three corners
device-op:
	@mkdir -p build/device_op
	@for entry in $(DEVICE_CORNERS); do \
	  corner=$${entry%%:*}; rest=$${entry#*:}; process=$${rest%%:*}; temp=$${rest#*:}; \
	  printf 'native device at %s\n.lib "%s" %s\n.temp %s\n.include %s/benches/device_op.sp\n' \
	    $$corner $(LIB) $$process $$temp $(CURDIR) > build/device_op/$$corner.sp; \
	  printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > build/device_op/.spiceinit; \
	  (cd build/device_op && ngspice -b $$corner.sp > $$corner.log 2>&1) || { echo "device-op: ngspice failed at $$corner"; exit 1; }; \
	  grep -q '^l_um=' build/device_op/$$corner.log || { echo "device-op: no result at $$corner"; exit 1; }; \
	  grep '^l_um=' build/device_op/$$corner.log | sed "s/^/corner=$$corner /"; \
	done

# runs longer than CI, each recorded in doc/; JOBS=N caps the simulations run at once
# trim bench against settled single-code records, lo and pnoise against 4.2 us records
trim-check: $(GDS) $(LOGIC)
	$(PYTHON) scripts/trim_check.py $(if $(JOBS),--jobs $(JOBS))

# committed benches against copies without device bypass and at a 40 ps step
solver-check: $(GDS) $(LOGIC)
	$(PYTHON) scripts/solver_check.py $(if $(JOBS),--jobs $(JOBS))

# phase-noise estimate at every corner; the stretch row gives it at typical alone
pnoise-corners: $(GDS)
	signoff sim signoff/gentle_tank.toml pnoise --corner tt,ss_cold,ff_hot --out build/pnoise_corners

# vmin, trim and lo at the crossings of the specification's ranges
crossings: $(GDS) $(LOGIC)
	$(PYTHON) scripts/crossings.py

# trim bench under fixed-seed mismatch at typical
trim-mismatch: $(GDS)
	$(PYTHON) scripts/trim_mismatch.py

# vmin at code 63 against the strap resistance
strap-vmin: $(GDS)
	$(PYTHON) scripts/strap_vmin.py

# fine-step bench against held codes and doubled plateaus at ss_cold and ff_hot
fine-check: $(GDS)
	$(PYTHON) scripts/fine_check.py

# fine code stepped across its largest carry against the code held from start-up
fine-memory: $(GDS)
	$(PYTHON) scripts/fine_memory.py

# fine control's own step linearity under fixed-seed mismatch at typical
fine-mismatch: $(GDS)
	$(PYTHON) scripts/fine_mismatch.py

# ACM estimate of the minimum supply beside the simulated one, code 63, one corner at a time
ACM_CONFIG ?= signoff/gentle_tank.toml
.PHONY: acm
acm: $(GDS)
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim $(ACM_CONFIG) acm --corner $$corner --samples 0 -j 1 --out build/acm/$$corner || exit 1; \
	done

# tank_ctrl: gate-level netlist of kit cells for the lo bench, its benches and its flow
LOGIC_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
.PHONY: ctrl-netlist ctrl-sim ctrl-flow lo-logic-cells
define build_logic
	@mkdir -p build/logic
	@rm -f build/logic/tank_ctrl.v build/logic/tank_ctrl.spice $(LOGIC)
	PDK_ROOT=$(PDK_ROOT) CTRL_NETLIST=build/logic/tank_ctrl.v yosys -q -l build/logic/synth.log -c scripts/ctrl_synth.tcl
	$(PYTHON) scripts/netlist_spice.py --verilog build/logic/tank_ctrl.v --cells $(LOGIC_CELLS) --out build/logic/tank_ctrl.spice
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s tank_ctrl -o $(LOGIC) \
	  $(LOGIC_VERILOG)/primitives.v $(LOGIC_VERILOG)/sky130_fd_sc_hd.v build/logic/tank_ctrl.v
endef

# make ctrl-netlist always rebuilds and checks the netlist; the file rule serves the benches
ctrl-netlist:
	$(build_logic)
	$(PYTHON) scripts/ctrl_sim.py --gate build/logic/tank_ctrl.v --work build/logic/gate

$(LOGIC): rtl/tank_ctrl.sv scripts/ctrl_synth.tcl scripts/netlist_spice.py
	$(build_logic)

ctrl-sim:
	$(PYTHON) scripts/ctrl_sim.py

# the lo bench at tt with tank_ctrl as kit-cell transistors instead of events, for comparison
LO_POST = $(shell sed -n '/^name = "lo"/,/^post/s/^post = "\(.*\)"/\1/p' signoff/gentle_tank.toml)
lo-logic-cells: $(GDS) $(LOGIC)
	@mkdir -p build/logic_cells
	sed 's#benches/ctrl_code.spi#benches/ctrl_code_cells.spi#' benches/lo.sp > build/logic_cells/lo_cells.sp
	printf 'include = "signoff/gentle_tank.toml"\n\n[[bench]]\nname = "lo_cells"\ndeck = "build/logic_cells/lo_cells.sp"\npost = "%s"\n' '$(LO_POST)' > build/logic_cells/config.toml
	signoff sim build/logic_cells/config.toml lo lo_cells --corner tt --at code=0,63 --at vcore=0.15 --samples 0 -j 4 --out build/logic_cells/run

ctrl-flow:
	$(PYTHON) scripts/ctrl_flow.py

# real-number model: the typical include file from a run at tt, and the comparison
# records against flatness and 4 us records at three corners (doc/model_check.md)
.PHONY: model-params model-check
model-params: $(GDS)
	$(PYTHON) scripts/model_params.py

model-check: $(GDS)
	$(PYTHON) scripts/model_check.py $(if $(JOBS),--jobs $(JOBS))

clean:
	rm -rf build
