PYTHON ?= python3
CONFIG := signoff/peripherytrim.toml
export PDK_ROOT ?= /opt/pdk

.PHONY: all tables circuits benches test unit signoff demo clean

all: circuits benches

tables:
	$(PYTHON) sizing/tables.py

circuits:
	$(PYTHON) circuits/array.py

benches:
	$(PYTHON) -m peripherytrim.stimulus

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

test: unit signoff

demo: all
	signoff sim $(CONFIG) address --corner tt
	$(PYTHON) -m peripherytrim.readback address build/signoff/peripherytrim.sim.address/spec/address/tt/waves.txt --vdd 1.2 --table

clean:
	rm -rf build
