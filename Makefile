# ustapll: fractional-N clock synthesizer with space-time averaging, SKY130 1.8 V.
# `make help` lists the targets. Every simulation runs single-threaded with fixed seeds.

SHELL      := bash
.SHELLFLAGS := -e -o pipefail -c
BUILD      ?= build
CORNER     ?= tt
CORNERS    := tt ss ff
CONFIG     := signoff/ustapll.toml
VENV       := $(BUILD)/venv
PY         := $(VENV)/bin/python
# The interpreter that makes the virtual environment: the first python3 on PATH that is not a pyenv shim (the shims
# need HOME, which CI leaves empty); PYTHON_BASE=... names another.
PYTHON_BASE ?= $(firstword $(filter-out %/shims/python3,$(wildcard $(addsuffix /python3,$(subst :, ,$(PATH))))) python3)

.PHONY: help setup tools loop blocks model budget layout layout-cell layout-png flow sweeps datasheet test check-corner
.DEFAULT_GOAL := help

help:
	@echo "ustapll make targets"
	@echo "  make loop CORNER=tt|ss|ff  the whole transistor loop at one corner, with the logic co-simulated"
	@echo "                             (prints its figures; at tt also writes docs/plots/lock-transient-tt.png)"
	@echo "  make test                  the project's tests (measurement code, logic known answers, make checks)"
	@echo "  make test-logic            the logic's tests alone: lint-rtl, test-rtl and test-rtl-icarus"
	@echo "  make lint-rtl              Verilator -Wall lint of rtl/*.sv (top ustapll_logic); fails on any warning"
	@echo "  make test-rtl              the Verilator known-answer tests of the logic (tests/rtl/tb_ustapll_logic.sv)"
	@echo "  make test-rtl-icarus       the four-state reset check in Icarus (tests/rtl/tb_reset_icarus.sv)"
	@echo "  make setup                 the Python environment in $(VENV) from requirements.txt, with the project's"
	@echo "                             package python/ustapll installed from the tree"
	@echo "  make tools                 checks ngspice, verilator, signoff, ngspice's vlnggen and the SKY130 kit"
	@echo "  make check-corner CORNER=  checks that CORNER is one of $(CORNERS)"
	@echo "  make cosim                 the logic's d_cosim library, built by Verilator through ngspice's vlnggen"
	@echo "  make blocks CORNER=...     VCO band and gain, pump-slice benches at one corner"
	@echo "                             (at tt also writes docs/plots/tuning-tt-m40c.png and tuning-tt-125c.png)"
	@echo "  make model CORNER=...      the real-number model in Verilator, parameters measured at the corner"
	@echo "  make budget CORNER=...     the jitter budget at one corner, an estimate from .noise and impulse"
	@echo "                             sensitivities (at tt also writes docs/plots/phase-noise-tt.png)"
	@echo "  make layout CORNER=...     drawn phase_sel: the layout (Magic), its PNG, DRC, LVS, extraction and the"
	@echo "                             block's step bench (signoff run signoff/phase_sel.toml), then the loop at"
	@echo "                             the corner with the extracted block"
	@echo "  make layout-cell           only draws build/layout/phase_sel.mag (and .gds) from layout/phase_sel.tcl"
	@echo "  make layout-png            layout-cell, then renders docs/plots/layout-phase_sel.png from the GDS"
	@echo "  make flow                  the logic through the kit's stock OpenROAD flow, routed at the slow and fast"
	@echo "                             corners (build/flow/; prints slack, violations, cells, area, power)"
	@echo "  make sweeps                the long recorded sweeps (hours of ngspice; writes docs/sweeps.md): the model"
	@echo "                             over process, supply and temperature, and the transistor loop at tt, ss, ff"
	@echo "                             at every speed bin and both start error signs (CI's own run left out);"
	@echo "                             SWEEPS_ARGS passes the driver's options (SWEEPS_ARGS=--help lists them)"
	@echo "  make datasheet RUN=\"...\"   docs/datasheet.md from the last full sign-off run in build/signoff/ (both"
	@echo "                             configurations); RUN names that run, e.g. \"clean-clone CI of commit abc1234\""
	@echo "  make help                  this list"
	@echo "Sign-off is the machine's 'signoff' command: signoff run $(CONFIG); only SIGNOFF PASS is signed off."

include mk/rtl.mk

check-corner:
	@case "$(CORNER)" in tt|ss|ff) ;; *) echo "error: unknown CORNER '$(CORNER)'; use one of: $(CORNERS)" >&2; exit 2;; esac

tools:
	@for t in ngspice verilator signoff; do command -v $$t >/dev/null || { echo "error: the tool '$$t' is missing from PATH; see README.md (Tools)" >&2; exit 2; }; done
	@test -n "$(VLNGGEN)" && test -f "$(VLNGGEN)" || { echo "error: ngspice's vlnggen script is missing (VLNGGEN='$(VLNGGEN)'): make cosim runs it with ngspice; mk/rtl.mk looks for it in share/ngspice/scripts beside the bin folder of the ngspice on PATH, or set VLNGGEN to its path" >&2; exit 2; }
	@test -n "$${PDK_ROOT:-}" || { echo "error: PDK_ROOT is not set: set it to the folder that holds the sky130A kit (see README.md, Set-up)" >&2; exit 2; }
	@test -d "$${PDK_ROOT}/sky130A" || { echo "error: the SKY130 kit is missing (PDK_ROOT=$${PDK_ROOT} has no sky130A)" >&2; exit 2; }

# The project's own package (python/ustapll, python/pyproject.toml) is installed from the tree in place, asking no
# registry: a path file in the environment's site-packages names python/ relative to itself, so that a copy of the
# project with its build (signoff's faults check plants each fault in one) imports its own package, never this
# tree's; pip's editable install would name this tree's absolute path. The check after it fails setup when the
# package imported is not this tree's.
$(VENV)/.done: requirements.txt python/pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	$(PY) -c 'import os, sysconfig; sp = sysconfig.get_paths()["purelib"]; open(os.path.join(sp, "ustapll.pth"), "w").write(os.path.relpath(os.path.abspath("python"), sp) + "\n")'
	cd / && $(abspath $(PY)) -c 'import pathlib, sys, ustapll; sys.exit(0 if pathlib.Path(ustapll.__file__).resolve().parent == pathlib.Path(sys.argv[1]).resolve() else "setup: the environment imports ustapll from " + ustapll.__file__ + ", not from " + sys.argv[1])' $(abspath python/ustapll)
	touch $@

setup: $(VENV)/.done

# The drawn block's Magic cell, which every bench that holds phase_sel simulates extracted (signoff/ustapll.toml's
# [[cell]] phase_sel): drawn again only when its script changes.
# build/layout, not $(BUILD)/layout: the layout script writes there and signoff's configurations read it there.
PHASE_SEL_MAG := build/layout/phase_sel.mag

# The main job: the loop bench through signoff's one-bench runner, which supplies the corner's models and the cells.
# It builds what it needs first: the Python environment, the logic's co-simulation library and the drawn block.
loop: check-corner tools setup cosim $(PHASE_SEL_MAG)
	signoff sim $(CONFIG) loop --corner $(CORNER)
	@if [ "$(CORNER)" = tt ]; then mkdir -p docs/plots && cp $(BUILD)/signoff/ustapll.sim.loop/spec/loop/tt/lock-transient.png docs/plots/lock-transient-tt.png && echo "wrote docs/plots/lock-transient-tt.png"; fi

test: setup
	@bash tests/make/test_make.sh
	$(MAKE) --no-print-directory test-logic
	$(MAKE) --no-print-directory test-compare
	$(PY) -m pytest -q tests

# The block benches at one corner: VCO band and gain (both temperature ends), one pump slice (30 mismatch samples),
# and the four PFD and pump slices started with one slice a reference edge apart (the pairing bench).
blocks: check-corner tools setup
	signoff sim $(CONFIG) vco --corner $(CORNER)
	@if [ "$(CORNER)" = tt ]; then mkdir -p docs/plots && \
	  cp $(BUILD)/signoff/ustapll.sim.vco/spec/vco/tt_temp_-40/tuning.png docs/plots/tuning-tt-m40c.png && \
	  cp $(BUILD)/signoff/ustapll.sim.vco/spec/vco/tt_temp_125/tuning.png docs/plots/tuning-tt-125c.png && \
	  echo "wrote docs/plots/tuning-tt-m40c.png and docs/plots/tuning-tt-125c.png"; fi
	signoff sim $(CONFIG) pump --corner $(CORNER)
	signoff sim $(CONFIG) pairing --corner $(CORNER)

# The real-number model, with its parameters measured at the corner by the model bench's own block decks (its delay
# deck holds the drawn phase_sel, extracted).
model: check-corner tools setup $(PHASE_SEL_MAG)
	signoff sim $(CONFIG) model --corner $(CORNER)

# The drawn block: Magic runs the layout script from the project's root and writes build/layout/ (never committed).
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout-cell: $(PHASE_SEL_MAG)
$(PHASE_SEL_MAG): layout/phase_sel.tcl
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set: set it to the folder that holds the sky130A kit" >&2; exit 2; }
	@command -v magic >/dev/null || { echo "error: the tool 'magic' is missing from PATH" >&2; exit 2; }
	mkdir -p build/layout && rm -f build/layout/*.mag build/layout/*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/phase_sel.tcl </dev/null >build/layout/magic.log 2>&1 || { tail -n 30 build/layout/magic.log >&2; exit 1; }
	@test -s build/layout/phase_sel.mag || { echo "error: Magic wrote no build/layout/phase_sel.mag; see build/layout/magic.log" >&2; exit 1; }

# The committed picture of the layout, rendered from the GDS that Magic wrote.
# PYTHON_EXE is the interpreter that has the klayout module (the machine's environment names it).
layout-png: $(PHASE_SEL_MAG)
	@test -n "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE is not set: set it to a python that has the klayout module" >&2; exit 2; }
	$(PYTHON_EXE) layout/render.py build/layout/phase_sel.gds docs/plots/layout-phase_sel.png

layout: check-corner tools setup cosim layout-png
	signoff run signoff/phase_sel.toml
	signoff sim $(CONFIG) loop --corner $(CORNER)

# The long recorded sweeps (not in CI): the model over process, supply and temperature with the blocks measured
# at each point, held codes across temperature, and the transistor loop at tt, ss and ff at every speed bin
# (8, 9 + 1/3, 9.3, 10 + 2/3) and both signs of the start error, but for each corner's run of sign-off's loop bench;
# writes build/sweeps/results.json and docs/sweeps.md. SWEEPS_ARGS passes options (--jobs, --deadline, --points,
# --loop-only, --no-loop, --corners, --bins, --signs; SWEEPS_ARGS=--help lists them all).
# What its runs need and nothing else: the tools, the Python environment and the drawn block, which signoff extracts
# for the netlist. The driver makes that netlist itself at its start (the model bench at tt through signoff, into
# build/sweeps/signoff-tt/) and each corner's header from the kit, checked against signoff's; it empties the folders
# of its runs first, and each loop run builds its own co-simulated logic in its folder (benches/loop/loop.py): it
# never reads an earlier run's output.
SWEEPS_ARGS ?=
sweeps: tools setup $(PHASE_SEL_MAG)
	$(PY) benches/sweeps/run.py $(SWEEPS_ARGS)

# The jitter budget at one corner: device noise (.noise) and the ring's impulse sensitivity through the model's
# closed loop, an estimate (benches/budget/budget.py).
budget: check-corner tools setup $(PHASE_SEL_MAG)
	signoff sim $(CONFIG) budget --corner $(CORNER)
	@if [ "$(CORNER)" = tt ]; then mkdir -p docs/plots && cp $(BUILD)/signoff/ustapll.sim.budget/spec/budget/tt/phase-noise.png docs/plots/phase-noise-tt.png && echo "wrote docs/plots/phase-noise-tt.png"; fi

# The logic through the kit's stock OpenROAD flow (flow/run.sh, flow/config.mk, flow/constraint.sdc): synthesis to
# routing in build/flow/, then setup and hold slack at the slow and fast corners and the violations left after
# routing, from the flow's own reports (python/ustapll/flowreport.py).
flow: setup
	bash flow/run.sh

# The datasheet from the last full sign-off run (signoff run of both configurations, as .ci/run makes them): every
# row with its limit, figure, corner, source and run, and the pins, modes, register map and sequence quoted from
# the sources' headers, and the integrator's tables (pins, power, start-up order, write timing, frequency plan, jitter
# and duty cycle, corners not covered) from the benches' printed figures of the same run (docs/datasheet.py). RUN
# names the run; DATASHEET_BUILD is the build folder that holds it.
DATASHEET_BUILD ?= $(BUILD)
datasheet: setup
	@test -n "$(RUN)" || { echo "error: RUN is not set: name the sign-off run, e.g. make datasheet RUN=\"clean-clone CI of commit abc1234\"" >&2; exit 2; }
	@for c in ustapll phase_sel; do test -f $(DATASHEET_BUILD)/signoff/$$c/report.json || { echo "error: no sign-off run in $(DATASHEET_BUILD)/signoff/ ($(DATASHEET_BUILD)/signoff/$$c/report.json is missing): run \`signoff run signoff/$$c.toml\` (or bash .ci/run, which runs both configurations) first" >&2; exit 2; }; done
	$(PY) docs/datasheet.py --run "$(RUN)" --build $(DATASHEET_BUILD)
