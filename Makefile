# COAST build and checks

PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt_25c
CONFIG := signoff/coast.toml

.PHONY: all venv netlists check-netlists test lane channel sim plots model-trial crossed crossed-slicer blocks captures signoff lock pending clean synth synth-modules reset-test wire-report flow flow-trial layout-plot datasheet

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
BLOCK_BENCHES := clk_buf_tb deser_tb hist_dff_tb level_dac_tb rx_bias_tb rx_front_tb rx_summer_tb sa_slicer_tb trim_dac_tb trim_settle_tb
blocks: venv
	mkdir -p build/blocks
	$(PYTHON) channel/choose_tx_taps.py > build/blocks/choose_tx_taps.log
	printf 'set num_threads=1\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "$${PDK_ROOT:-/opt/pdk}" > build/blocks/.spiceinit
	cd benches && for deck in $(BLOCK_BENCHES); do \
		echo "blocks: $$deck"; \
		SPICE_USERINIT_DIR=../build/blocks ngspice -b $$deck.sp > ../build/blocks/$$deck.log 2>&1 || exit 1; \
	done

# Capture timing at ss_105c and ff_0c with wires at 1 and 2, one log each in build/captures
captures: venv
	mkdir -p build/captures
	failed=0; for corner in ss_105c ff_0c; do for wscale in 1 2; do \
		run=$(CURDIR)/build/captures/$${corner}_w$${wscale}; log=$$run.log; mkdir -p $$run; \
		case $$corner in \
			ss_105c) models=7nm_SS.pm; temp=105; params="vdd=0.665 rscale=1.15 cscale=1.15";; \
			ff_0c) models=7nm_FF.pm; temp=0; params="vdd=0.735 rscale=1.15 cscale=0.85";; \
		esac; \
		printf '.include %s/asap7/models/ngspice/%s\n.temp %s\n.param %s wscale=%s\n' \
			"$${PDK_ROOT:-/opt/pdk}" $$models $$temp "$$params" $$wscale > $$run/corner.sp; \
		printf 'set num_threads=1\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "$${PDK_ROOT:-/opt/pdk}" > $$run/.spiceinit; \
		echo "captures: $$corner wscale $$wscale"; \
		rm -f $$run/flop_times.sp; \
		(cd $$run && SPICE_USERINIT_DIR=$$run ngspice -b $(CURDIR)/benches/captures_flops.sp && \
			SPICE_USERINIT_DIR=$$run ngspice -b $(CURDIR)/benches/captures_tb.sp) > $$log 2>&1 \
			|| { echo "captures: ngspice failed, see $$log"; failed=1; }; \
		grep -E '^(hist|deser)_(setup|hold)_ps =|^(setup|hold)_margin_ps =' $$log; \
		awk '/^(setup|hold)_margin_ps =/ { found++; if ($$3 < 5) low++ } END { exit !(found == 2 && low == 0) }' $$log \
			|| { echo "captures: margin under 5 ps or missing in $$log"; failed=1; }; \
	done; done; exit $$failed

# Block decks at the crossed corners, logs in CROSSED_RUN, WORKERS crossings at a time
CROSSED_RUN ?= build/crossed
WORKERS ?= 1
crossed: venv
	benches/crossed.sh $(CROSSED_RUN) $(WORKERS)

# Slicer bench at a crossing: a locked corner's process and trained codes, with the crossing's supply,
# temperature and passives. The defaults are the crossing where the front end compresses most.
CROSSED_SLICER_RUN ?= build/crossed-slicer
CROSSED_CORNER ?= ss_0c
CROSSED_AT ?= vdd=0.665 temp=0 rscale=1.15 cscale=1.15
crossed-slicer: venv
	signoff sim $(CONFIG) slicer --corner $(CROSSED_CORNER) $(addprefix --at ,$(CROSSED_AT)) --out $(CROSSED_SLICER_RUN)

# Model bench with other training registers: DITHER in mV, TAP_SHIFT and TRACK_SHIFT as LMS_SHIFT holds them
DITHER ?= 16
TAP_SHIFT ?= 4
TRACK_SHIFT ?= 4
model-trial: venv
	COAST_DITHER_MV=$(DITHER) COAST_TAP_SHIFT=$(TAP_SHIFT) COAST_TRACK_SHIFT=$(TRACK_SHIFT) \
		signoff sim $(CONFIG) model --corner $(CORNER)

# Wire-load report from the values of the last whole sign-off run, RUN naming that run
SIGNOFF_VALUES := build/signoff/coast/spec/values.csv
RUN ?= the last whole sign-off run (make signoff)
wire-report: venv
	$(PYTHON) -m coast.wire_report $(SIGNOFF_VALUES) --run "$(RUN)" --out doc/wire_loads.rst

# Datasheet from the report of a whole sign-off run, REPORT giving its report.json and RUN naming it
datasheet: venv
	$(PYTHON) -m coast.datasheet $(or $(REPORT),build/signoff/coast/report.json) --run "$(RUN)" --out doc/datasheet.rst

# Every plot of doc/plots from a whole sign-off run in SIGNOFF_RUN, RUN naming that run in each title.
# PLOT_OPTIONS may name other runs for single benches (--model-run DIR) or fewer plots (--only bathtub).
SIGNOFF_RUN ?= build/signoff/coast
PLOTS ?= doc/plots
PLOT_OPTIONS ?=
plots: venv
	$(PYTHON) -m coast.plots $(SIGNOFF_RUN) --run "$(RUN)" --corner $(CORNER) --out $(PLOTS) \
		--klayout-python $(KLAYOUT_PYTHON) $(PLOT_OPTIONS)

# Logic synthesis check of rx_logic, lint first
RTL_SOURCES := rtl/prbs7_gen.sv rtl/prbs7_chk.sv rtl/divider.sv rtl/lms_engine.sv rtl/offset_cal.sv rtl/train_seq.sv rtl/rx_regs.sv rtl/rx_logic.sv
synth:
	mkdir -p build/synth
	verilator --lint-only -Wall --top-module rx_logic $(RTL_SOURCES)
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -p 'read_slang $(RTL_SOURCES); synth -top rx_logic; check -assert; select -assert-none t:$$dlatch t:$$adlatch t:$$_DLATCH_* t:$$_DLATCHSR_*; tee -q -o build/synth/stat.txt stat'
	@if grep -E '^Warning:' build/synth/yosys.log; then echo "synth: yosys warnings, see build/synth/yosys.log"; exit 1; fi
	@awk '/ cells$$/ { cells = $$1 } END { if (cells == "") exit 1; print "synth: rx_logic cells = " cells }' build/synth/stat.txt

# Cells of each module of rx_logic, mapped on the slow RVT library with the hierarchy kept
ASAP7_LIB := $(or $(FLOW_HOME),/opt/orfs/flow)/platforms/asap7/lib/NLDM
MODULE_LIBS := AO_RVT_SS_nldm_211120 INVBUF_RVT_SS_nldm_220122 OA_RVT_SS_nldm_211120 SIMPLE_RVT_SS_nldm_211120 SEQ_RVT_SS_nldm_220123
synth-modules:
	mkdir -p build/synth-modules
	for lib in $(MODULE_LIBS); do \
		if [ -f $(ASAP7_LIB)/asap7sc7p5t_$$lib.lib.gz ]; then zcat $(ASAP7_LIB)/asap7sc7p5t_$$lib.lib.gz; \
		else cat $(ASAP7_LIB)/asap7sc7p5t_$$lib.lib; fi > build/synth-modules/$$lib.lib || exit 1; done
	TMPDIR=/tmp yosys -q -l build/synth-modules/yosys.log -p 'read_slang --keep-hierarchy $(RTL_SOURCES); synth -top rx_logic; dfflibmap -liberty build/synth-modules/SEQ_RVT_SS_nldm_220123.lib; abc $(foreach lib,$(MODULE_LIBS),-liberty build/synth-modules/$(lib).lib); opt_clean; tee -q -o build/synth-modules/stat.txt stat'
	@awk '/^=== / { module = $$2 } / cells$$/ { if (module != "") print "synth-modules: " module " cells = " $$1; module = "" } END { if (NR == 0) exit 1 }' build/synth-modules/stat.txt

# Reset test of rx_logic in Icarus
reset-test:
	mkdir -p build/reset
	iverilog -g2012 -Wall -Wno-timescale -o build/reset/rx_logic_reset_tb.vvp -s rx_logic_reset_tb $(RTL_SOURCES) tb/reset/rx_logic_reset_tb.sv
	vvp -n build/reset/rx_logic_reset_tb.vvp | tee build/reset/reset_test.log
	@grep -q '^reset_unknowns = [0-9]' build/reset/reset_test.log

# Logic through the OpenROAD flow in build/flow, as the flow bench runs it
flow: venv
	$(PYTHON) -m coast.flow_bench

# Flow with trial settings in build/flow-trial, SETTINGS holding make variables of the flow and CORES its threads
flow-trial: venv
	COAST_FLOW_SETTINGS='$(SETTINGS)' COAST_FLOW_CORES=$(CORES) SIGNOFF_DIR=$(CURDIR)/build/flow-trial \
		$(PYTHON) -m coast.flow_bench

# Routed layout of a flow run in its own folder, LAYOUT_RUN naming the command that made it
FLOW_RUN ?= build/flow
LAYOUT_RUN ?= make flow
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/usr/bin/python3)
layout-plot:
	$(KLAYOUT_PYTHON) flow/plot_layout.py $(FLOW_RUN) $(FLOW_RUN)/logic_layout.png --run "$(LAYOUT_RUN)"

# Whole sign-off run, every corner
signoff: venv check-netlists
	signoff run $(CONFIG)

lock:
	signoff lock

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
