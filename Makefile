# AMADCO: benches, tests and sign-off
CONFIG  := signoff/amadco.toml
CORNER  ?= tt
BENCH   ?= loop
PYTHON  ?= python3
BUILD   := build

.PHONY: all loop sim dco-slope test build lint-rtl model-build signoff cpu-table wires crossings plots clean \
        full-loop ripple-loop

all: loop

# Loop bench at one corner (default tt)
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Any bench at one corner: make sim BENCH=dco CORNER=ss
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# DCO period against vdco at one corner, which no row reads and CI does not run. signoff sim exits 1
# because the dco rows go unmeasured in this part, so the result file that the part writes decides.
dco-slope:
	-DCO_BENCH_PART=slope signoff sim $(CONFIG) dco --corner $(CORNER) --out $(BUILD)/dco_slope/$(CORNER)
	cat $(BUILD)/dco_slope/$(CORNER)/spec/dco/$(CORNER)/dco_slope.json

# Every test of the project's own code
test:
	$(PYTHON) -m pytest -q tests

# Everything that builds from source: RTL lint and synthesis parse, model compile
build: lint-rtl model-build

lint-rtl:
	mkdir -p $(BUILD)/lint
	verilator --lint-only -Wall -Wno-DECLFILENAME -Wno-UNUSEDPARAM --top-module amadco_logic -f rtl/files.f
	cd $(BUILD)/lint && yosys -q -p "read_slang $(addprefix $(CURDIR)/,$(shell cat rtl/files.f)) --top amadco_logic; hierarchy -check -top amadco_logic; proc; check -assert"

model-build:
	mkdir -p $(BUILD)/model
	for top in model_tb logic_tb phase_step_tb n_step_tb jitter_tb; do \
	    verilator --binary --timing --timescale 1ps/1fs -Wno-fatal -Wno-lint -Wno-style --build-jobs 2 \
	        --top-module $$top -Mdir $(BUILD)/model/obj_$$top -f rtl/files.f -f model/files.f model/$$top.sv \
	        >$(BUILD)/model/$$top.log 2>&1 || { tail -20 $(BUILD)/model/$$top.log; exit 1; }; \
	done

# Whole sign-off, every corner
signoff:
	signoff run $(CONFIG)

# CPU of every ngspice run of the last sign-off, in transistor-picoseconds
cpu-table:
	$(PYTHON) doc/cpu_table.py $(BUILD)/signoff/amadco --runs

# Every bench again with cwire doubled, against a normal run:
# make wires NORMAL=build/signoff/amadco NORMAL_RUN="the sign-off run of commit 1234abc, 2026-12-23" BENCHES=ldo
NORMAL  ?= $(BUILD)/signoff/amadco
NORMAL_RUN ?=
BENCHES ?=
JOBS    ?= 8

wires:
	$(PYTHON) doc/wires.py --normal $(NORMAL) --normal-run "$(NORMAL_RUN)" --jobs $(JOBS) $(if $(BENCHES),--benches $(BENCHES))

# Each block's shortest bench at slow-cold, fast-hot at low supply and swapped passives
crossings:
	$(PYTHON) doc/crossings.py --jobs $(JOBS) $(if $(BENCHES),--benches $(BENCHES))

# Every plot under doc/ from a finished sign-off and the flow's build folder. RUN names the sign-off run in
# the captions, and LOOP and LOOP_RUN a later loop bench run if its settling run replaces the sign-off's:
# make plots SIGNOFF=path RUN="run I, commit fd642ff, 2026-12-23"
SIGNOFF  ?= $(BUILD)/signoff/amadco
FLOW_DIR ?= $(BUILD)/flow
RUN      ?= commit $(shell git rev-parse --short HEAD), $(shell date -u +%F)
LOOP     ?= $(SIGNOFF)
LOOP_RUN ?= $(RUN)
GDS      := $(FLOW_DIR)/results/asap7/amadco_logic/base/6_final.gds

plots:
	$(PYTHON) doc/phase_noise_plot.py $(SIGNOFF) doc/phase_noise_tt.png --run "$(RUN)"
	$(PYTHON) doc/tuning_plot.py $(SIGNOFF) doc/tuning_curves.png --run "$(RUN)"
	$(PYTHON) doc/lock_plot.py $(SIGNOFF) $(LOOP) doc/lock_transient.png --run "$(RUN)" --loop-run "$(LOOP_RUN)" \
	    --work $(BUILD)/plots/lock
	$(PYTHON) doc/routed_plot.py $(GDS) doc/routed_logic.png --run "flow bench, $(RUN)"

# The whole loop on transistors for hours, outside CI: make full-loop (tt), make ripple-loop (ss).
# Each writes its own configuration, since no row reads these benches, and fails unless its run ended and
# locked. STOP_NS cuts every run short, FIT reuses the fit.json of an earlier run of the same netlist, and
# SINE=on or off makes one ripple run.
LOOP_CELLS := "ldo", "dco_fine", "dco_prop", "dco_coarse", "dco_mux", "prescaler", "capture", "div23", \
              "sense_amp", "retime", "refbuf", "outgate", "lvlshift", "outbuf"
LOOP_OUT   ?= $(BUILD)/$@/$(CORNER)
PROCESSES  ?= 2
STOP_NS    ?=
FIT        ?=
SINE       ?= both

ripple-loop: CORNER = ss

full-loop ripple-loop:
	mkdir -p $(BUILD)/$@ $(LOOP_OUT)
	printf '%s\n' 'include = "signoff/amadco.toml"' 'name = "$@"' '[[bench]]' 'name = "$(subst -,_,$@)"' \
	    'cell = [$(LOOP_CELLS)]' \
	    'command = "python3 benches/full_loop.py $(subst -loop,,$@) --processes $(PROCESSES) --sine $(SINE)$(if $(STOP_NS), --stop-ns $(STOP_NS))$(if $(FIT), --fit $(abspath $(FIT)))"' \
	    'minutes = 900' >$(BUILD)/$@/$(CORNER).toml
	signoff sim $(BUILD)/$@/$(CORNER).toml $(subst -,_,$@) --corner $(CORNER) --out $(LOOP_OUT)
	$(PYTHON) -c 'import json, sys; found = json.load(open(sys.argv[1])); print(json.dumps(found, indent=1)); \
	    sys.exit(found["stopped_by"] is not None or not found["locked"])' \
	    $(LOOP_OUT)/spec/$(subst -,_,$@)/$(CORNER)/$(subst -,_,$@).json

clean:
	rm -rf $(BUILD)
