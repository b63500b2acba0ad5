PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
DEVICE_CORNERS := tt:tt:27 ss_cold:ss:0 ff_hot:ff:70

.PHONY: all test unit signoff sim device-op crossings clean

all: test

# unit tests of the measurement scripts, then every configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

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

clean:
	rm -rf build
