PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
DEVICE_CORNERS := tt:tt:27 ss_cold:ss:0 ff_hot:ff:70

.PHONY: all test unit layout layout-png plots signoff sim device-op crossings trim-check trim-mismatch strap-vmin clean

all: test

# unit tests of the measurement scripts, the drawn core, then every configuration
test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# xco_core drawn by Magic into build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	@mkdir -p build/layout
	@rm -f build/layout/xco_core.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/xco_core.tcl > draw.log 2>&1 </dev/null
	@test -s build/layout/xco_core.gds || { echo "layout: no GDS written, see build/layout/draw.log"; exit 1; }
	@grep 'strap:\|xco_core:' build/layout/draw.log

# picture of the drawn core for the datasheet
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py --gds build/layout/xco_core.gds --cell xco_core --out doc/layout.png

# datasheet plots from the run folder of a signoff run of the whole LO
RUN ?= build/signoff/gentle_tank
plots:
	$(PYTHON) scripts/plots.py --run $(RUN) --netlist "extracted core" --out doc

signoff:
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# the whole LO at typical: frequency, amplitude and power
sim:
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

# runs longer than CI, each recorded in doc/
# trim bench against settled single-code records, lo and pnoise against 4.2 us records
trim-check: layout
	$(PYTHON) scripts/trim_check.py

# vmin, trim and lo at the crossings of the specification's ranges
crossings: layout
	$(PYTHON) scripts/crossings.py

# trim bench under fixed-seed mismatch at typical
trim-mismatch: layout
	$(PYTHON) scripts/trim_mismatch.py

# vmin at code 63 against the strap resistance
strap-vmin: layout
	$(PYTHON) scripts/strap_vmin.py

clean:
	rm -rf build
