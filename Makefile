# ------------------------------------------------------------------------------
# Makefile : MAZIQ build, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= build/venv/bin/python
IVERILOG = iverilog -g2012
VVP      = build/vvp

.PHONY: all sim layout test test-python test-rtl whole signoff sweeps plots supply-run noise-transient montecarlo clean

all: sim

# ==============================================================================
# Sequencer for the transistor benches
# ==============================================================================
sim: $(VVP)/maziq_bench_top.vvp $(VVP)/maziq_bench_startup.vvp $(VVP)/maziq_bench_drift.vvp

$(VVP)/maziq_bench_top.vvp: rtl/maziq_seq.sv tb/maziq_bench_top.sv
	mkdir -p $(VVP)
	$(IVERILOG) -o $@ $^

$(VVP)/maziq_bench_startup.vvp: rtl/maziq_seq.sv tb/maziq_bench_top.sv
	mkdir -p $(VVP)
	$(IVERILOG) -DBENCH_STARTUP -o $@ $^

$(VVP)/maziq_bench_drift.vvp: rtl/maziq_seq.sv tb/maziq_bench_top.sv
	mkdir -p $(VVP)
	$(IVERILOG) -DBENCH_DRIFT -o $@ $^

$(VVP)/seq_window_tb.vvp: rtl/maziq_seq.sv tb/seq_window_tb.sv
	mkdir -p $(VVP)
	$(IVERILOG) -o $@ $^

# ==============================================================================
# Drawn cells, with the Python that has the klayout module
# ==============================================================================
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout:
	$(KLAYOUT_PYTHON) layout/maziq_layout.py build/layout

# ==============================================================================
# Tests
# ==============================================================================
build/venv/bin/python: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet -r requirements.txt

test-python: build/venv/bin/python
	$(PYTHON) -m pytest -q tests

test-rtl: $(VVP)/seq_window_tb.vvp
	vvp -n $< | tee build/seq_window_tb.log
	grep -q "^[0-9]* passed, 0 failed" build/seq_window_tb.log

# Every configuration in signoff/, the drawn blocks first. Each verdict is
# kept in build/signoff.NAME.log, and any run that does not end PASS or OPEN
# fails the target after the others have run.
CONFIGS = $(filter-out signoff/corners.toml signoff/%.limits.toml,$(wildcard signoff/*.toml))

test: sim layout test-python test-rtl
	@status=0; \
	for config in $(filter-out signoff/maziq.toml,$(CONFIGS)) signoff/maziq.toml; do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > build/signoff.$$name.log 2>&1 || status=1; \
	    cat build/signoff.$$name.log; \
	done; \
	exit $$status

# ==============================================================================
# Main job: the whole circuit at typical
# ==============================================================================
whole: sim layout build/venv/bin/python
	signoff sim signoff/maziq.toml whole --corner tt

# ==============================================================================
# Recorded runs outside CI
# ==============================================================================
# Model sweeps, in the thesis's setting and of MAZIQ from tests/cases, into doc/
sweeps: build/venv/bin/python
	$(PYTHON) benches/sweeps.py --output doc

# Whole circuit at tt with 10 mV rms on VDD, beside the model's prediction
supply-run: sim layout build/venv/bin/python
	signoff sim signoff/maziq.toml supply --corner tt --samples 0 --out build/signoff/supply_run

# Comparator noise at tt read from decision probabilities, beside the .noise estimate
noise-transient: layout build/venv/bin/python
	signoff sim signoff/maziq.toml noise_transient --corner tt --samples 0 -j 1 --out build/signoff/noise_transient

# Thirty mismatch samples a corner of the start-up, noise and model benches,
# then their statistics and histograms in doc/
MC_LABEL ?= signoff run of montecarlo/maziq.toml at $(shell git rev-parse --short HEAD)
montecarlo: sim layout build/venv/bin/python
	-signoff run montecarlo/maziq.toml -j 8 > build/signoff.maziq_montecarlo.log 2>&1
	tail -n 40 build/signoff.maziq_montecarlo.log
	$(PYTHON) montecarlo/summary.py --output doc --label "$(MC_LABEL)"

# Datasheet curves from the spec folder of a sign-off run of signoff/maziq.toml
RUNS  ?= build/signoff/maziq/spec
LABEL ?= signoff run of signoff/maziq.toml
plots: build/venv/bin/python
	$(PYTHON) benches/plots.py --runs $(RUNS) --output doc --label "$(LABEL)"

clean:
	rm -rf build
