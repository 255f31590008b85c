# Nahvel build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS := $(patsubst xschem/%.sch,%,$(wildcard xschem/nahvel_*.sch))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all venv netlists layout layout_plot lock test bringup check ci loop flow behavioural plots datasheet clean

all: netlists layout

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# LAYOUT
# Each script draws its cell in Magic and writes build/layout/CELL.gds.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/nahvel_pfd.gds build/layout/nahvel_cp.gds
EXTRACTED := build/pex/nahvel_pfd.spice build/pex/nahvel_cp.spice

layout: $(LAYOUTS) $(EXTRACTED)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "no $@"; exit 1; }

# Both drawn cells side by side; needs a Python with the klayout module, and fails on a missing GDS.
# The netlists that the benches simulate: Magic's capacitance-only extraction with parallel
# devices merged, under the schematic's port order.
build/pex/%.spice: build/layout/%.gds build/xschem/%.spice layout/extract.tcl nahvel/pex.py
	@mkdir -p build/pex
	cd build/pex && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	python3 -m nahvel.pex $*

layout_plot:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set"; exit 1; }
	$(PYTHON_EXE) scripts/layout_plot.py $(LAYOUTS) --out doc/layout_pfdcp.png

# LOCKED LIMITS
lock:
	signoff lock

# TESTS
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

venv: $(VENV)/.done

test: $(VENV)/.done netlists
	$(PYTHON) -m pytest -q tests

# BRING-UP DRIVER
BRINGUP := build/bringup/libnahvel_bringup.so

bringup: $(BRINGUP)

$(BRINGUP): bringup/nahvel_bringup.c bringup/nahvel_bringup.h
	@mkdir -p build/bringup
	gcc -std=c99 -O2 -Wall -Wextra -Werror -fPIC -shared -o $@ bringup/nahvel_bringup.c

# SIGN-OFF
# Both configurations run at once, since each leaves cores idle in its tail.
check: $(VENV)/.done netlists layout bringup
	@mkdir -p build
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/nahvel_pfdcp.toml > build/check_pfdcp.log 2>&1 & drawn=$$!; \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/nahvel.toml; models=$$?; \
	wait $$drawn; drawn_status=$$?; \
	echo; echo "== signoff/nahvel_pfdcp.toml"; cat build/check_pfdcp.log; \
	test $$models -eq 0 && test $$drawn_status -eq 0

# CONTINUOUS INTEGRATION: tests, then the whole sign-off
ci: test check

# MAIN JOB: THE LOOP AT TT
# loop_settle simulates the drawn detector and pump, so the layout and its extraction come first.
loop: $(VENV)/.done netlists layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/nahvel.toml loop_settle --corner tt

# The control logic through the stock OpenROAD flow into build/flow, with its slack and routing checks
flow:
	python3 -m benches.flow

# Pump and filter values on behavioural blocks, no PDK needed
behavioural: $(VENV)/.done
	@mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../benches/loop_behavioural.sp > loop_behavioural.log 2>&1
	$(PYTHON) -c "from nahvel import lock; r = lock.analyse('build/behavioural/loop_behavioural.txt', 1.8, div='v(div)', start=5e-9); print({k: round(float(v), 4) for k, v in r.items() if k in ('locked', 'settling_us', 'final_error_ps', 'vtune_final_v')})"

# The plots in doc/ come from the tt runs that `make loop` and a model bench run at tt leave,
# or from a `make check` run with LOOP and MODEL set to its folders.
LOOP ?= build/signoff/nahvel.sim.loop_settle/spec/loop_settle/tt
MODEL ?= build/signoff/nahvel.sim.model/spec/model/tt
plots: $(VENV)/.done
	$(PYTHON) scripts/plots.py $(LOOP) --phase-noise $(MODEL)

# The generated part of doc/datasheet.md, from the folders that `make check` leaves; RUN names that run.
datasheet: $(VENV)/.done
	@test -n "$(RUN)" || { echo 'give RUN="the clean-clone CI run at commit ..."'; exit 1; }
	$(PYTHON) scripts/datasheet.py --run "$(RUN)"

clean:
	rm -rf build/xschem build/layout build/pex build/signoff build/dev build/plots
