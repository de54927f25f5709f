CORNER ?= tt
CODE ?= H3
GDS ?= build/layout/frivga_core.gds
CELL ?= frivga_core
# mismatch sweeps: empty MC_SAMPLES and MC_CORNER keep each sweep's own count and corner
MC_SAMPLES ?=
MC_CORNER ?=
MC_SEED ?= 1
MC_CORES ?= 8
# empty MC_SET runs every sweep; MC_SET=wakeup (sets with commas) runs those and keeps the others' runs,
# and MC_BENCHES=wakeup limits the sets to those benches
MC_SET ?=
MC_BENCHES ?=
# corner crossings: empty CROSSINGS runs every one in crossings/crossings.toml; JOBS runs of one core side by side
CROSSINGS ?=
# empty CROSSING_BENCHES runs every bench into doc/crossings.rst; "loop_dm loop_cm" runs those into doc/crossings_loop_dm_loop_cm.rst
CROSSING_BENCHES ?=
JOBS ?= 8
# the kit; the machine's own PDK_ROOT wins
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
VENV := build/venv
PYTHON := $(VENV)/bin/python
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CORE_GDS := build/layout/frivga_core.gds

# every target that runs python, the sign-off's post scripts included, finds the project's own environment first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
code_L0 := 0
code_L1 := 1
code_L2 := 2
code_L3 := 3
code_H0 := 4
code_H1 := 5
code_H2 := 6
code_H3 := 7

corner = $(corner_$(CORNER))
code = $(code_$(CODE))

.PHONY: all sim loop test rules ctrl flow datasheet layout layout-image signoff signoff-core plots crossings mc check-corner check-code clean

# made once from requirements.txt, so a fresh clone needs nothing run first
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

all: ctrl test

check-corner:
	@test -n "$(corner)" || { echo "CORNER must be tt, ss or ff, not '$(CORNER)'" >&2; exit 2; }

check-code:
	@test -n "$(code)" || { echo "CODE must be one of L0 L1 L2 L3 H0 H1 H2 H3, not '$(CODE)'" >&2; exit 2; }

# whole transient on transistors: wake-up, the eight codes, a two-tone, drawn to build/sim/sim.png
sim: check-corner $(VENV)/ready cells/frivga_ctrl.sp $(CORE_GDS)
	signoff sim signoff/frivga.toml sim --corner $(corner) --out build/sim/run
	$(PYTHON) -m frivga.sim_plot build/sim/run/spec/sim/$(corner)/sim.raw --corner $(corner) --out build/sim/sim.png

# differential and common-mode loop gain in closed loop, through the sign-off's own corner header
# signoff sim prints figures alone, so the gain margin, or why there is none, is read back from each run's log
loop: check-corner check-code $(VENV)/ready cells/frivga_ctrl.sp $(CORE_GDS)
	signoff sim signoff/frivga.toml loop_dm loop_cm --corner $(corner) --at code=$(code) --out build/loop/$(CODE)_$(CORNER); \
	status=$$?; $(PYTHON) -m frivga.loop_margins build/loop/$(CODE)_$(CORNER) && exit $$status

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# latch-up tie reach and wide-line spacing of the drawn core
rules: $(VENV)/ready $(if $(filter $(CORE_GDS),$(GDS)),$(CORE_GDS))
	$(PYTHON) layout/rules.py $(GDS) $(CELL)

# control logic, mapped to the kit's cells
ctrl: cells/frivga_ctrl.sp

build/ctrl/frivga_ctrl.v: rtl/frivga_ctrl.sv flow/synth_ctrl.ys
	mkdir -p build/ctrl
	TMPDIR=/tmp TERM=xterm yosys -q -s flow/synth_ctrl.ys

cells/frivga_ctrl.sp: build/ctrl/frivga_ctrl.v scripts/write_ctrl_spice.py | $(VENV)/ready
	$(PYTHON) scripts/write_ctrl_spice.py build/ctrl/frivga_ctrl.v cells/frivga_ctrl.sp

.PHONY: logic-reset logic-bench

# control logic in Icarus: power-down at power-up on the RTL and the mapped netlist, and the RTL around the model
logic-reset: $(VENV)/ready
	signoff sim signoff/frivga.toml logic_reset --corner tt -j 1 --out build/logic/reset

logic-bench: $(VENV)/ready
	signoff sim signoff/frivga.toml logic_bench --corner tt -j 1 --out build/logic/bench

# control logic through the stock OpenROAD flow to a routed block, timed at the slow and fast corners
flow: $(VENV)/ready
	signoff sim signoff/frivga.toml flow --corner tt --out build/flow/signoff

# drawn core from the kit's PCells
layout: $(CORE_GDS)

$(CORE_GDS): layout/frivga_core.py
	$(KLAYOUT) -r layout/frivga_core.py

layout-image: doc/img/frivga_core_layout.png

doc/img/frivga_core_layout.png: $(CORE_GDS) layout/snapshot.py
	$(KLAYOUT) -rd gds=$(CORE_GDS) -rd png=$@ -r layout/snapshot.py

signoff: $(VENV)/ready $(CORE_GDS)
	signoff run signoff/frivga.toml

signoff-core: $(VENV)/ready $(CORE_GDS)
	signoff run signoff/core.toml

# datasheet curves at tt, drawn from the runs made here. signoff sim exits 1 when a row is missed,
# which a curve still shows; a run that left no raw file stops frivga.plots
plots: $(VENV)/ready cells/frivga_ctrl.sp $(CORE_GDS) layout-image
	signoff sim signoff/frivga.toml ac --corner tt --at code=0,1,2,3,4,5,6,7 || test $$? -eq 1
	signoff sim signoff/frivga.toml wakeup --corner tt --at code=7 || test $$? -eq 1
	signoff sim signoff/frivga.toml loop_dm --corner tt --at code=4,7 || test $$? -eq 1
	$(PYTHON) -m frivga.plots --out doc/img

# table of electrical characteristics from the last signoff run of frivga.toml; RUN names that run
datasheet: $(VENV)/ready
	@test -n "$(RUN)" || { echo "RUN must name the signoff run that left build/signoff/frivga" >&2; exit 2; }
	$(PYTHON) -m frivga.datasheet --run "$(RUN)"

# short benches at the corner crossings, written to doc/crossings.rst; not run by CI
crossings: $(VENV)/ready cells/frivga_ctrl.sp $(CORE_GDS)
	$(PYTHON) -m frivga.crossings run --jobs $(JOBS) $(if $(CROSSING_BENCHES),--benches $(CROSSING_BENCHES)) $(CROSSINGS)
	$(PYTHON) -m frivga.crossings report $(if $(CROSSING_BENCHES),--benches $(CROSSING_BENCHES))

# mismatch sweeps with fixed seeds, written to doc/mc.rst; a set writes its own record of its own sweeps,
# doc/mc_SET.rst with its histograms in doc/img/mc_SET, so the whole record is not replaced by part of it
comma := ,
mc_record = $(if $(MC_SET),--set $(MC_SET) --doc doc/mc_$(subst $(comma),_,$(MC_SET)).rst --images doc/img/mc_$(subst $(comma),_,$(MC_SET)))
mc: $(VENV)/ready cells/frivga_ctrl.sp $(CORE_GDS)
	$(PYTHON) -m frivga.mc run --seed $(MC_SEED) --cores $(MC_CORES) $(if $(MC_SAMPLES),--samples $(MC_SAMPLES)) $(if $(MC_CORNER),--corner $(MC_CORNER)) $(if $(MC_SET),--set $(MC_SET)) $(if $(MC_BENCHES),--benches $(MC_BENCHES))
	$(PYTHON) -m frivga.mc report $(mc_record)

.PHONY: model model-params gain-table two-tone

# Verilog-A model fitted from block runs at one corner, its bandwidth against the transistors' at H3
model: check-corner $(VENV)/ready cells/frivga_ctrl.sp $(CORE_GDS)
	signoff sim signoff/frivga.toml model --corner $(corner) --at code=7 -j 1 --out build/model/$(CORNER)

# the typical fit, committed for the control logic's bench
model-params: $(VENV)/ready cells/frivga_ctrl.sp $(CORE_GDS)
	$(MAKE) model CORNER=tt
	$(PYTHON) -m frivga.model_records params --corner tt --out model/frivga_tt.params

# model records at every code, written to doc/; not run by CI
gain-table: $(VENV)/ready cells/frivga_ctrl.sp $(CORE_GDS)
	$(MAKE) model CORNER=tt
	$(MAKE) model CORNER=ss
	$(MAKE) model CORNER=ff
	$(PYTHON) -m frivga.model_records gain-table --corner tt --corner ss --corner ff --doc doc/model_gain_table.rst

two-tone: $(VENV)/ready cells/frivga_ctrl.sp $(CORE_GDS)
	$(MAKE) model CORNER=tt
	$(MAKE) model CORNER=ss
	$(MAKE) model CORNER=ff
	$(PYTHON) -m frivga.model_records two-tone --corner tt --corner ss --corner ff --doc doc/model_two_tone.rst

clean:
	rm -rf build
