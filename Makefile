PYTHON ?= python3
CONFIG := signoff/peripherytrim.toml
# six simulations at a time took 146 and 178 CPU-minutes in two runs where eight took 201 (failure log, CPU time over the budget)
JOBS ?= 6
CONFIGS := $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
export PDK_ROOT ?= /opt/pdk

.PHONY: all tables circuits benches layout layout-png plots cases crossings setup-hold test unit signoff demo clean

all: circuits benches

tables:
	$(PYTHON) sizing/tables.py

circuits:
	$(PYTHON) circuits/array.py

benches:
	$(PYTHON) -m peripherytrim.stimulus

layout:
	$(PYTHON) layout/core.py

layout-png: layout
	$(PYTHON) layout/render.py build/layout/column_slice.gds doc/column_slice.png
	$(PYTHON) layout/render.py build/layout/delay_line.gds doc/delay_line.png 1600 680

# trim search cases from the model at the five corners
cases: all layout
	for corner in tt ss ff sf fs; do signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/sim_model_$$corner || exit 1; done
	$(PYTHON) -m model.cases tests/cases/trim_search.cases $(foreach corner,tt ss ff sf fs,build/sim_model_$(corner)/spec/model/$(corner))

# curves of the datasheet from the last sign-off run
plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) -m model.plots build/signoff/peripherytrim/spec doc

crossings: all layout
	signoff sim $(CONFIG) writes --corner ss --at temp=0 --samples 0 --out build/crossings/ss_cold_writes
	signoff sim $(CONFIG) trim --corner ss --at temp=0 --samples 0 --out build/crossings/ss_cold_trim
	signoff sim $(CONFIG) offset --corner ss --at temp=0 --samples 30 --out build/crossings/ss_cold_offset
	signoff sim $(CONFIG) writes --corner ff --at vdd=1.08 --samples 0 --out build/crossings/ff_low_writes
	signoff sim $(CONFIG) offset --corner ff --at vdd=1.08 --samples 30 --out build/crossings/ff_low_offset
	signoff sim crossings/passives.toml writes --corner ss_bcs --samples 0 --out build/crossings/ss_bcs_writes
	signoff sim crossings/passives.toml offset --corner ss_bcs --samples 30 --out build/crossings/ss_bcs_offset
	signoff sim crossings/passives.toml writes --corner ff_wcs --samples 0 --out build/crossings/ff_wcs_writes
	signoff sim crossings/passives.toml offset --corner ff_wcs --samples 30 --out build/crossings/ff_wcs_offset
	signoff sim crossings/passives.toml snm delay --corner ss_bcs --samples 0 --out build/crossings/ss_bcs
	signoff sim crossings/passives.toml snm delay --corner ff_wcs --samples 0 --out build/crossings/ff_wcs

# setup and hold of every input at the corners of the datasheet's timing table
setup-hold: all layout
	for corner in tt ss sf; do SETUP_HOLD_JOBS=$(JOBS) signoff sim timing/setup_hold.toml setup_hold --corner $$corner --samples 0 --out build/setup_hold/$$corner || exit 1; done

unit:
	$(PYTHON) -m pytest -q tests

signoff: all layout
	status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; exit $$status

test: unit signoff

# eight words by default (4.8 CPU-minutes in the last measured run); WORDS=32 writes and reads all 32
WORDS ?= 8

demo: all layout
	$(PYTHON) -m peripherytrim.stimulus --demo $(WORDS) --out build/demo/demo.sp
	DEMO_WORDS=$(WORDS) signoff sim demo/demo.toml demo --corner tt --samples 0 --out build/demo/run
	cat build/demo/run/spec/demo/tt/post.log

clean:
	rm -rf build
