# COAST build and checks

PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt_25c
CONFIG := signoff/coast.toml

.PHONY: all venv netlists check-netlists test lane channel sim signoff lock pending clean

all: netlists

# Python environment
$(VENV)/done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/done

# Generated netlists, rebuilt from their generators
netlists: venv
	$(PYTHON) -m coast.gen_summer --out circuits/rx_summer.sp
	$(PYTHON) -m coast.gen_slice --out circuits/rx_slice.sp
	$(PYTHON) channel/build_channel.py --out channel/channel.sp

check-netlists: venv
	mkdir -p build/netlists
	$(PYTHON) -m coast.gen_summer --out build/netlists/rx_summer.sp
	$(PYTHON) -m coast.gen_slice --out build/netlists/rx_slice.sp
	$(PYTHON) channel/build_channel.py --out build/netlists/channel.sp
	diff -q circuits/rx_summer.sp build/netlists/rx_summer.sp
	diff -q circuits/rx_slice.sp build/netlists/rx_slice.sp
	diff -q channel/channel.sp build/netlists/channel.sp

# Unit tests of the project's own Python
test: venv
	$(PYTHON) -m pytest -v tests

# One bench at one corner while designing
lane: venv
	signoff sim $(CONFIG) lane --corner $(CORNER)

channel: venv
	signoff sim $(CONFIG) channel --corner $(CORNER)

sim: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Whole sign-off run, every corner
signoff: venv check-netlists
	signoff run $(CONFIG)

lock:
	signoff lock

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
