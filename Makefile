# saffron-loop: set-up, main run, tests and sign-off
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/saffron.toml

.PHONY: setup layout extract sim test signoff tone ideal crossings codes stress trace clean

# tools on the machine, Python packages in a local venv
setup: $(VENV)/.done
$(VENV)/.done:
	@for tool in ngspice signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir numpy scipy numba pytest matplotlib
	touch $@

# drawn first-integrator core, from the kit's PCells
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/int1_core.py

# Magic's extraction of the core, then the netlist that saffron.toml simulates: fingers merged and resistors
# named as in the schematic, resistor bodies folded onto their ends (the bodies are read from Magic's .ext).
# It goes through int1_core.toml because saffron.toml's extract gives back the merged netlist itself.
MAGIC := build/magic/int1_core/cells/int1_core
extract: setup layout
	signoff extract --out build/magic/int1_core signoff/int1_core.toml int1_core
	mkdir -p build/merged
	$(PY) tools/merge_fingers.py build/extracted/int1_core.spice circuits/int1_core.spice \
		--magic-ext $(MAGIC)/flat.ext --magic-spice $(MAGIC)/flat.spice -o build/merged/int1_core.spice

# main job: the whole modulator at tt, density printed, bitstream plot written
sim: setup extract
	signoff sim $(CONFIG) mod_dc --corner tt --samples 0
	$(PY) tools/plot_mod_dc.py build/signoff/saffron.sim.mod_dc/spec/mod_dc/tt/mod_dc.dat doc/plots/mod_dc_tt.png

test: setup
	$(PY) -m pytest -q tests

# transistor SNDR of the whole loop, -6 dBFS tone, 4096 bits, at tt and at ss_cold on the code the trim picks
# there (about two and a half hours a case on one thread; not in CI)
TONE_CASES := tt ss_cold@code=3
tone: setup extract
	. $(VENV)/bin/activate && $(PY) tools/run_cases.py --jobs 2 --cores 1 build/tone \
		long/saffron_long.toml mod_tone $(TONE_CASES)

# the loop's equations on the tone run's conditions, design coefficients unless given (IDEAL_ARGS="--rz-gm2 0.8")
IDEAL_ARGS ?=
ideal: setup
	cd model && NUMBA_NUM_THREADS=1 ../$(PY) -m saffron.tone $(IDEAL_ARGS)

# each block's shortest bench at the crossings of the specification's ranges (review D10; not in CI)
CROSSING_BENCHES := int1_dc,cmfb1_stb,quad_stb,int2_dc,cmfb2_stb,boost_stb,comp_edge,vtoi_dc,vtoi_stb,dac_headroom,dac_charge,trim_dc,noise
CROSSING_CORNERS := ss_cold_3v0 ff_hot_3v0 ss_bcs ff_wcs
JOBS ?= 3

# one signoff sim a crossing, so that every verdict printed belongs to one corner
crossings: setup extract
	. $(VENV)/bin/activate && $(PY) tools/run_cases.py --jobs 1 --cores $(JOBS) build/crossings \
		long/crossings.toml $(CROSSING_BENCHES) $(CROSSING_CORNERS)

# the whole modulator at trim codes 0 and 15 at ss_cold and ff_cold (review R2; 10 to 15 minutes a case)
CODE_CASES := ss_cold@code=0 ff_cold@code=0 ss_cold@code=15 ff_cold@code=15
codes: setup extract
	. $(VENV)/bin/activate && $(PY) tools/run_cases.py --jobs $(JOBS) --cores 1 build/codes \
		$(CONFIG) mod_dc $(CODE_CASES)

# the comparator near metastability at the four corners, under the loop decks' solver settings (not in CI)
stress: setup
	. $(VENV)/bin/activate && signoff sim long/saffron_long.toml comp_stress --corner tt,ss_cold,ss_hot,ff_cold -j $(JOBS)

# pass-through wrapper around the kit's PSP library that reports wild Newton iterates (design notes)
trace: build/osdi_trace.so
build/osdi_trace.so: tools/osdi_trace.c
	mkdir -p build
	cc -O2 -Wall -shared -fPIC -o $@ $< -ldl

signoff: setup extract
	. $(VENV)/bin/activate && signoff run $(CONFIG)

clean:
	rm -rf build
