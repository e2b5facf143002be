# ishlock build and runs

PYTHON ?= python3
CONFIG := signoff/ishlock.toml
CORNER ?= tt

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
RTL := $(wildcard rtl/*.sv)

.PHONY: all xschem logic test help blocks loop tdc mismatch divider noise model-case loop-case plots doc-plots clean

all: xschem logic

xschem: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

logic: build/logic/ishlock_cosim.vvp

build/logic/ishlock_cosim.vvp: $(RTL) tb/ishlock_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ -s ishlock_cosim $(RTL) tb/ishlock_cosim.sv

.PHONY: logic-bench logic-case
logic-bench:
	$(PYTHON) -m benches.logic

# the logic bench's plant from a blocks run, RUN its folder, COMMIT the commit it ran (HEAD of a clean tree if empty)
LOGIC_RUN ?= build/signoff/ishlock.sim.blocks/spec/blocks/$(CORNER)
LOGIC_CASE ?= logic_plant_$(CORNER)
logic-case:
	$(PYTHON) -m benches.logic_case $(LOGIC_RUN) $(LOGIC_CASE) $(if $(COMMIT),--commit $(COMMIT))

# the noise bench's parameter set from a blocks run, with its noise measurement for the tests at tt
MODEL_RUN ?= build/signoff/ishlock.sim.blocks/spec/blocks/$(CORNER)
model-case:
	$(PYTHON) -m benches.model_case $(MODEL_RUN) $(if $(COMMIT),--commit $(COMMIT)) $(if $(filter tt,$(CORNER)),--noise)

# the loop bench's recorded start from a loop run: band, FINE, REF's shift and the whole IP's step
LOOP_RUN ?= build/signoff/ishlock.sim.loop/spec/loop/$(CORNER)
loop-case:
	$(PYTHON) -m benches.loop_case $(LOOP_RUN) $(if $(COMMIT),--commit $(COMMIT))

build/logic/tb_logic.vvp: $(RTL) tb/tb_logic.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ -s tb_logic $(RTL) tb/tb_logic.sv

test: all build/logic/tb_logic.vvp
	vvp -n build/logic/tb_logic.vvp
	$(PYTHON) -m pytest -q tests

# benches outside signoff, at CORNER (tt, ss_hot or ff_cold), each run under build/runs/
help:
	@echo "make all        leaf-cell netlists and the co-simulated logic"
	@echo "make test       pytest on the measurements, the model and the glue (under a minute)"
	@echo "make loop       the closed loop at CORNER: settling run and transistor cycles (about 40 CPU-minutes)"
	@echo "make blocks     DCO bands, divider counts, TDC trim and the model at CORNER (about 25 CPU-minutes)"
	@echo "make tdc        the TDC bench at CORNER (about 6 CPU-minutes)"
	@echo "make mismatch   phase spacing over 40 seeds at tt (about 40 CPU-minutes)"
	@echo "make noise      the noise runs and the model's jitter at CORNER, at a recorded blocks run's loop figures (about 2 CPU-minutes)"
	@echo "make model-case the noise bench's parameter set, tests/cases/model_params_CORNER.json, from the blocks run in MODEL_RUN"
	@echo "make loop-case  the loop bench's recorded start, tests/cases/loop_start_CORNER.json, from the loop run in LOOP_RUN"
	@echo "make divider    divider counts at the DCO's range ends at CORNER, as the blocks bench runs them (about 6 CPU-minutes)"
	@echo "make dco-seeded the DCO's range ends at CORNER with mismatch, five seeds"
	@echo "make logic-bench  the logic's self-checking bench and reset test in Icarus (under 2 CPU-minutes)"
	@echo "make logic-case   the logic bench's plant, tests/cases/logic_plant_CORNER.json, from the blocks run in LOGIC_RUN"
	@echo "make plots      tuning curves and lock transient into build/plots/ from the runs of blocks and loop at CORNER"
	@echo "make doc-plots  the same, then copied into doc/"

loop: all
	$(PYTHON) -m benches.run loop --corner $(CORNER)

blocks: all
	$(PYTHON) -m benches.run blocks --corner $(CORNER)

tdc: all
	$(PYTHON) -m benches.tdc --corner $(CORNER)

mismatch: all
	$(PYTHON) -m benches.mismatch

noise: all
	$(PYTHON) -m benches.jitter --corner $(CORNER)

divider: all
	$(PYTHON) -m benches.divider --corner $(CORNER) --folder build/runs/divider-$(CORNER)

dco-seeded: all
	$(PYTHON) -m benches.dco $(CORNER) build/runs/dco-seeded-$(CORNER) --seeded

plots:
	$(PYTHON) -m benches.plots build/runs/blocks-$(CORNER) build/runs/loop-$(CORNER) build/plots

doc-plots: plots
	cp build/plots/tuning_curves.png build/plots/lock_transient.png doc/

clean:
	rm -rf build
