# COAST build and checks

PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt_25c
CONFIG := signoff/coast.toml

.PHONY: all venv netlists check-netlists test lane channel sim plots blocks signoff lock pending clean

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

# Block design benches at tt_25c, one log each in build/blocks
BLOCK_BENCHES := clk_buf_tb deser_tb hist_dff_tb level_dac_tb rx_bias_tb rx_front_tb rx_summer_tb sa_slicer_tb trim_dac_tb
blocks: venv
	mkdir -p build/blocks
	$(PYTHON) channel/choose_tx_taps.py > build/blocks/choose_tx_taps.log
	printf 'set num_threads=1\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "$${PDK_ROOT:-/opt/pdk}" > build/blocks/.spiceinit
	cd benches && for deck in $(BLOCK_BENCHES); do \
		echo "blocks: $$deck"; \
		SPICE_USERINIT_DIR=../build/blocks ngspice -b $$deck.sp > ../build/blocks/$$deck.log 2>&1 || exit 1; \
	done

# Plots of the last lane run at CORNER and of the channel
LANE_RUN := build/signoff/coast.sim.lane/spec/lane/$(CORNER)
plots: venv
	$(PYTHON) -m coast.plot_lane $(LANE_RUN) --corner $(CORNER)
	$(PYTHON) -m coast.plot_lane $(LANE_RUN) --pulse --corner $(CORNER)
	mkdir -p build/netlists
	$(PYTHON) channel/build_channel.py --plot --out build/netlists/channel.sp

# Whole sign-off run, every corner
signoff: venv check-netlists
	signoff run $(CONFIG)

lock:
	signoff lock

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
