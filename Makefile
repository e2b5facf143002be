# ishlock build and runs

PYTHON ?= python3
CONFIG := signoff/ishlock.toml
CORNER ?= tt

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
RTL := $(wildcard rtl/*.sv)

.PHONY: all xschem logic test blocks loop mismatch divider loop-plot clean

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

.PHONY: logic-bench
logic-bench: build/logic/tb_logic.vvp
	vvp -n build/logic/tb_logic.vvp

build/logic/tb_logic.vvp: $(RTL) tb/tb_logic.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ -s tb_logic $(RTL) tb/tb_logic.sv

test: all
	$(PYTHON) -m pytest -q tests

blocks: all
	signoff sim $(CONFIG) blocks --corner $(CORNER)

loop: all
	signoff sim $(CONFIG) loop --corner $(CORNER)

mismatch: all
	signoff sim $(CONFIG) mismatch --corner tt

# the divider's counts up to the DCO's top frequency, outside signoff (about 26 CPU-minutes a corner)
divider: all
	$(PYTHON) -m benches.divider --corner $(CORNER) --folder build/runs/divider-$(CORNER)

# the typical closed loop outside signoff, with its plots
loop-plot: all
	$(PYTHON) -m benches.run loop
	$(PYTHON) -m benches.plots build/runs/loop-tt doc

clean:
	rm -rf build
