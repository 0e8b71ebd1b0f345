PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
PDK_ROOT ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/alfrin.toml
BENCHES := ac ac_cap_low noise psrr eye eye622 offset tia_step doc_step powerup headroom tia_pair limiter_chain doc_block bias_block \
           powerdown powerdown_light wake_up lane_isolation two_lane_data model \
           los_levels los_assert los_deassert los_powerdown los_events logic logic_flow
JOBS ?= 4
STIMULUS := build/stimulus/prbs7_400.sp build/stimulus/prbs7_622.sp build/stimulus/prbs7_400_late.sp \
            build/stimulus/prbs7_400_long.sp build/stimulus/prbs7_400_wake.sp \
            build/stimulus/two_lane_victim.sp build/stimulus/two_lane_aggressor.sp \
            build/stimulus/los_events_data.sp build/stimulus/los_events_return.sp
LAYOUT := build/layout/doc_loop.gds
RTL_VVP := build/rtl/los_filter.vvp

.PHONY: all typical gmid sizing stimulus layout layout-plot rtl flow test pytest signoff pending plots crossings eye-after-data datasheet clean

all: typical plots

# STIMULUS
stimulus: $(STIMULUS)

build/stimulus/prbs7_400.sp: alfrin/prbs.py
	$(PYTHON) -m alfrin.prbs $@ --name light_prbs7_400 --rate 400e6 --start 2e-9

build/stimulus/prbs7_622.sp: alfrin/prbs.py
	$(PYTHON) -m alfrin.prbs $@ --name light_prbs7_622 --rate 622e6 --start 2e-9

build/stimulus/prbs7_400_late.sp: alfrin/prbs.py
	$(PYTHON) -m alfrin.prbs $@ --name light_prbs7_400_late --rate 400e6 --start 60e-6

# 473 periods of PRBS7 (150.18 us), then the 128 bits that the eye measures
build/stimulus/prbs7_400_long.sp: alfrin/prbs.py
	$(PYTHON) -m alfrin.prbs $@ --name light_prbs7_400_long --rate 400e6 --start 2e-9 --bits 60199

# 2510 bits up to 6.277 us, 5 us after en rises, where the wake-up bench measures 128 bits
build/stimulus/prbs7_400_wake.sp: alfrin/prbs.py
	$(PYTHON) -m alfrin.prbs $@ --name light_prbs7_400_wake --rate 400e6 --start 2e-9 --bits 2642

# Two lanes: the victim at 5 uApp on 10 uA, and the aggressor at 40 uApp on another sequence,
# half a bit later and running past the victim's last bit. The aggressor's register start gives
# 8 ones in its first 16 bits, which the two-lane power is averaged over.
build/stimulus/two_lane_victim.sp: alfrin/prbs.py
	$(PYTHON) -m alfrin.prbs $@ --name light_victim --rate 400e6 --start 2e-9 --low 7.5e-6 --high 12.5e-6

build/stimulus/two_lane_aggressor.sp: alfrin/prbs.py
	$(PYTHON) -m alfrin.prbs $@ --name light_aggressor --rate 400e6 --start 3.25e-9 --order 15 --seed 12360 \
	  --bits 136 --low 0 --high 40e-6

# Loss of signal, the three events of one run. The data runs from the operating point and goes
# dark at 13.002 us. The second source returns it at 30 us and stops it on 10 uA of steady light
# at 43 us. The two sources add, each at zero while the other carries the light.
build/stimulus/los_events_data.sp: alfrin/prbs.py
	$(PYTHON) -m alfrin.prbs $@ --name light_los_data --rate 400e6 --start 2e-9 --bits 5200 --after 0

build/stimulus/los_events_return.sp: alfrin/prbs.py
	$(PYTHON) -m alfrin.prbs $@ --name light_los_return --rate 400e6 --start 30e-6 --bits 5200 --before 0 --after 10e-6

# LAYOUT
layout: $(LAYOUT)

# Magic does not fail on a script error, so the GDS is removed first and must reappear.
$(LAYOUT): layout/doc_loop.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/doc_loop.tcl < /dev/null
	test -s $@

layout-plot: $(LAYOUT)
	$(KLAYOUT_PYTHON) layout/plot.py $(LAYOUT) doc/img/doc_loop_layout.png

# LOGIC
# The chain's LOS benches run los_filter in Icarus through d_cosim.
rtl: $(RTL_VVP)

$(RTL_VVP): rtl/los_filter.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/los_filter.sv

# Run by hand: signoff run calls the same script as the logic_flow bench.
flow:
	sh benches/logic_flow.sh

# SIZING
gmid: build/gmid/.done

build/gmid/.done: alfrin/gmid.py gmid/sweep.sp
	$(PYTHON) -m alfrin.gmid --out build/gmid --jobs 4
	touch $@

sizing: gmid
	@for script in sizing/*.py; do echo "== $$script"; PYTHONPATH=. $(PYTHON) $$script || exit 1; done

# TYPICAL CORNER
# Benches run JOBS at a time, each in its own folder; any that fails is named at the end.
typical: stimulus layout rtl
	@rm -rf build/typical && mkdir -p build/typical
	@printf '%s\n' $(BENCHES) | xargs -P $(JOBS) -I {} sh -c \
	  'signoff sim $(CONFIG) {} --corner tt > build/typical/{}.txt 2>&1 || echo {} >> build/typical/failed; cat build/typical/{}.txt'
	@if [ -s build/typical/failed ]; then echo "failed at tt: $$(cat build/typical/failed)"; exit 1; fi
	$(PYTHON) -m alfrin.report build/typical > build/typical/results.md
	@cat build/typical/results.md

plots: stimulus
	$(PYTHON) -m alfrin.plots build/plots

# CROSSINGS
# Run by hand, outside CI: it rewrites doc/crossings.md and exits non-zero when a bench fails to run.
crossings: stimulus layout rtl
	$(PYTHON) -m alfrin.crossings

# DATASHEET
# Run by hand after 'make signoff': it reads that whole run, refuses one made from other sources,
# reruns the chain's benches with the schematic DOC loop beside it, and rewrites the generated
# tables and curves of the datasheet.
datasheet: layout-plot
	$(PYTHON) -m alfrin.datasheet

# LONG RUNS
# Run by hand, outside CI: each corner of the eye after data takes about half an hour on one
# thread. It rewrites doc/long_runs.md, runs the model bench at the same corners, and exits
# non-zero when a run fails.
eye-after-data: stimulus layout
	$(PYTHON) -m alfrin.long_runs

# TESTS AND SIGN-OFF
test: pytest sizing stimulus signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: stimulus layout rtl
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
