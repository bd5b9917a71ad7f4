# Coquel: forwarded-clock PLL IP on IHP SG13G2.
#   make loop    the main job: the closed loop on transistors at tt, settle cycles and the
#                lock-transient plot (build/loop/lock_tt.png); sets itself up first
#   make lock-plot  the committed lock-transient picture (doc/img/lock_tt.png), the same run
#   make test    the tests: measurement tests, then signoff on signoff/coquel.toml, whole
#   make gds     the band bank's layout (build/gds/vco_bank.gds), drawn with the kit's KLayout PCells
#   make extracted  the bank's extracted netlist with its fingers merged, for every bench
#   make flow    the logic through the stock OpenROAD flow to a routed, filled layout (build/flow)
#   make acquire  the transistor loop from the pfd's release until lock, outside CI (CORNER=slow or fast)
# Both do all set-up on a fresh machine (apt packages, the Python venv).
SHELL := /bin/bash
PY := .venv/bin/python
CORNER ?= tt
# signoff's parallel jobs: one a core, each ngspice run on one thread
SIGNOFF_JOBS ?= $(shell nproc)
# a Python with the klayout module, for the layout scripts
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: setup loop lock-plot test pytest signoff gds extracted spur vco vco-drift tb logic flow acquire clean

setup: .venv/.done

.venv/.done: requirements.txt scripts/setup.sh
	bash scripts/setup.sh
	touch $@

loop: setup extracted
	mkdir -p build/loop
	$(PY) benches/model.py --loop --local $(CORNER) --lock-plot build/loop/lock_$(CORNER).png

# the picture in the documents changes only here
lock-plot: setup extracted
	$(PY) benches/model.py --loop --local tt --lock-plot doc/img/lock_tt.png

vco: setup extracted
	$(PY) benches/vco.py --local $(CORNER)

# the reference spur at one corner (design run; signoff runs it as the command bench spur)
spur: setup extracted
	$(PY) benches/spur.py --local $(CORNER)

# the held-code drift run (design run; signoff runs it as the command bench vco_drift): tt, ss and ff
vco-drift: setup extracted
	$(PY) benches/vco_drift.py --local

pytest: setup
	$(PY) -m pytest -q tests

# the band bank's layout; the kit's PCell library loads through PDK_ROOT
# The kit's PCell library writes and deletes a fixed file in the temporary folder, so two
# layout runs at once (signoff builds its two bank faults together) need folders of their own.
gds:
	tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	  $(KLAYOUT_PYTHON) layout/vco_bank.py; rc=$$?; rm -rf $$tmp; exit $$rc

# the bank extracted by signoff, its parallel fingers merged into one device each: the
# netlist that both configurations name (extracted) and that design runs include
extracted: setup gds
	signoff extract signoff/bank.toml vco_bank
	$(PY) scripts/merge_fingers.py build/extracted/vco_bank.spice build/extracted/vco_bank.merged.spice

# every configuration in signoff/, each whole; the first failure still runs the rest
signoff: setup extracted
	rc=0; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  signoff run -j $(SIGNOFF_JOBS) $$c || rc=1; done; exit $$rc

test: pytest signoff

# the logic bench: pll_ctrl closed around the plant in cocotb, and its Icarus reset test
logic: setup extracted
	$(PY) benches/logic.py --local

# pll_ctrl from rtl/ to a routed, filled layout on the stock flow (two threads)
flow:
	flow/run.sh build/flow

# acquisition from the handover on transistors, outside CI (1-2 hours a corner); the model
# bench runs first for the corner's parameters, so that the model's relock prints beside it.
# The reference is checked as the Makefile is read, before the set-up and the model bench.
ifneq ($(filter acquire,$(MAKECMDGOALS)),)
ifeq ($(FREF)$(filter slow fast,$(CORNER)),)
$(error make acquire: give CORNER=slow or CORNER=fast, or FREF at corner $(CORNER))
endif
endif
acquire: setup extracted
	$(PY) benches/model.py --local $(CORNER)
	$(PY) benches/acquire.py --local $(CORNER) $(if $(FREF),--fref $(FREF))

# one block deck at one corner while designing: make tb DECK=tb_cp CORNER=slow
tb: setup
	$(PY) scripts/tb.py $(DECK) --corner $(CORNER)

clean:
	rm -rf build
