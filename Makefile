# ------------------------------------------------------------------------------
# Makefile : MAZIQ build, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= build/venv/bin/python
IVERILOG = iverilog -g2012
VVP      = build/vvp

.PHONY: all sim test test-python test-rtl whole signoff clean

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

test: sim test-python test-rtl
	signoff run signoff/maziq.toml

# ==============================================================================
# Main job: the whole circuit at typical
# ==============================================================================
whole: sim build/venv/bin/python
	signoff sim signoff/maziq.toml whole --corner tt

clean:
	rm -rf build
