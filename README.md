# MAZIQ

MAZIQ is a self-calibrating built-in quiescent-current sensor for the gated baseband domain of a
SKY130 radio SoC. The domain's current flows through a 10 ohm poly sense element. A stochastic
comparator compares the drop with its own noise once every 40 MHz cycle, and a sequencer counts
the decisions up and down in a saturating 24-bit count, read out by scan. Twin charge pumps null
the comparator's offset in calibration windows that alternate with 200-cycle measurement windows.

## 1. Block diagram

```
 VDD ─┬─ maziq_sense (10R, bypass) ─ sp,sn ─ maziq_xmit (pass, RC, clamp) ─ inp,inn ─ maziq_comp ─ dec ─┐
      │                                                                    vcp,vcn │   clk_c          │
      └─ VDDD (domain)                         maziq_bias ─ vbn,vbc,vpre ─ maziq_pump x 2 ◄─ maziq_detect ◄─ maziq_seq (RTL)
```

The blocks and their state are listed below.

| Block        | File                       | State                                       |
|--------------|----------------------------|---------------------------------------------|
| maziq_sense  | spice/maziq_sense.spice    | schematic                                   |
| maziq_xmit   | spice/maziq_xmit.spice     | schematic                                   |
| maziq_comp   | spice/maziq_comp.spice     | drawn (layout/maziq_layout.py), extracted   |
| maziq_pump   | spice/maziq_pump.spice     | drawn (layout/maziq_layout.py), extracted   |
| maziq_bias   | spice/maziq_bias.spice     | schematic                                   |
| maziq_detect | spice/maziq_detect.spice   | schematic                                   |
| maziq_core   | spice/maziq_core.spice     | wiring                                      |
| maziq_seq    | rtl/maziq_seq.sv           | RTL, cocotb bench, reset test, stock flow   |

The layout script draws the comparator, the pump and a core cell with the comparator between the
two mirrored pumps (doc/layout_comp.png, doc/layout_pump.png, doc/layout_core.png). The core cell
is for the picture and later work and is not simulated.

## 2. Results

Every figure below was printed by one clean-clone run of `.ci/run` on 8 cores at commit 932a0c0
(`signoff run` on the three configurations in `signoff/`). The rows of `signoff/maziq.toml` ran
on the extracted netlists of the comparator and both pumps, drawn by `layout/maziq_layout.py`,
with the sense element, input path, bias and detect blocks as schematics, and the model rows ran
the behavioural model from block simulations at the same corner and sample. `signoff sim
signoff/maziq.toml BENCH --corner C` reprints any one of them. The transient benches inject the
comparator's own .noise estimate at the sense input, as described in section 6. Sign-off labels
the figures of the project's command benches "on the schematic" because it cannot see which
netlist a command includes, and the comparator and pumps in them are the extracted ones. The
datasheet (`doc/datasheet.rst`) gives the same results with the model's curves.

The locked rows are listed below.

| Figure | tt | ss_cold | ff_hot | Limit | Netlist |
|--------|----|---------|--------|-------|---------|
| preoffset.pre_offset_mv | 21.84 | 20.96 | 22.91 | >= 20 | extracted comparator and pumps |
| startup.settle_cycles | 186 | 194 | 186 | <= 256 | extracted comparator and pumps |
| startup.offset_uv, nominal | 0 | 86.1 | 58.1 | <= 300 | extracted comparator and pumps |
| startup.offset_uv, four samples | 0 to 32.5 | 14.7 to 145.7 | 18.9 to 39.9 | <= 300 | extracted comparator and pumps |
| drift.drift_uv | | | 0.83 | <= 50 at ff_hot | extracted comparator and pumps |
| whole.count_split | 248 | 256 | 238 | >= 100 | extracted comparator and pumps |
| whole.sign_errors | 0 | 0 | 0 | <= 0 | extracted comparator and pumps |
| whole.disabled_change | 0 | 0 | 0 | <= 0 | extracted comparator and pumps |
| whole.power_uw | 80.9 | 62.4 | 102.0 | <= 110 at tt | extracted comparator and pumps |
| noise.vn_in_uv | 412.8 | 359.4 | 488.3 | <= 500 | extracted comparator |
| model.resolution_uv, three samples | 2.23 to 2.51 | 2.00 to 2.41 | 2.30 to 2.98 | <= 5 | model |
| model.resolution_uv, nominal (stretch) | 2.26 | 1.96 | 2.85 | <= 2, stretch | model |
| agreement.settle_error_pct | 0.54 | 0 | 1.61 | <= 15 | model against the extracted core |
| logic.failures | 0 | | | <= 0 | RTL |
| logic.reset_unknowns | 0 | | | <= 0 | RTL |
| flow.setup_slack_ns | 0.322 | | | >= 0 | routed sequencer, slow and fast corners |
| flow.hold_slack_ns | 0.095 | | | >= 0 | routed sequencer, slow and fast corners |
| flow.route_violations | 0 | | | <= 0 | routed sequencer |

The project's own rows are listed below. The rows marked pending stand in `signoff/pending` with
their reasons and recorded attempts, and CI prints them.

| Figure | tt | ss_cold | ff_hot | Limit | Netlist |
|--------|----|---------|--------|-------|---------|
| startup.preset_error_mv, nominal and four samples | 0.45 to 0.50 | 1.07 to 1.91 | 0.45 to 0.52 | <= 10 | extracted comparator and pumps |
| startup.offset_span_uv, nominal and four samples | 15.6 to 16.7 | 14.6 to 76.7 | 19.0 to 58.8 | <= 30 (pending) | extracted comparator and pumps |
| startup.input_shift_uv | 101.2 | 132.4 | 82.4 | <= 100 (pending) | extracted comparator and pumps |
| vpre.overshoot_pct | 0.05 | 0.001 | 0.09 | <= 10 | schematic bias, extracted pumps |
| timing.pulse_margin_ns | 1.89 | 2.71 | 1.48 | >= 1 | extracted comparator and pumps |
| model.offset_3sigma_uv, nominal | 257 | 274 | 298 | <= 300 | model |
| model.offset_3sigma_uv, three samples | 264 to 325 | 284 to 429 | 315 to 402 | <= 300 (pending) | model |
| model.resolution_step_uv, three samples | 3.18 to 4.25 | 3.05 to 3.89 | 3.49 to 4.89 | <= 5 | model |
| noise.vn_in_uv, three samples (noise_margin) | 411 to 423 | 357 to 371 | 489 to 503 | <= 425 (pending) | extracted comparator |
| comp.a_cal | 0.309 | 0.318 | 0.319 | >= 0.2 | extracted comparator |
| comp.decision_ns | 5.39 | 4.78 | 6.28 | <= 4 (pending) | extracted comparator |
| comp.precharge_v | 1.40 | 1.01 | 1.77 | >= 0.4 | extracted comparator |
| comp.dec_holds | 1 | 1 | 1 | >= 1 | extracted comparator |
| modeshift.mode_shift_uv | 1.82 | 1.17 | 0.04 | <= 50 | extracted comparator |
| pump.coarse_input_d0_uv | 475 | 396 | 479 | >= 150 | extracted comparator and pumps |
| pump.coarse_input_held_uv | 455 | 378 | 457 | >= 150 | extracted comparator and pumps |
| pump.fine_input_d0_uv | 24.8 | 16.9 | 27.3 | <= 40 | extracted comparator and pumps |
| pump.fine_input_held_uv | 29.5 | 20.9 | 32.3 | <= 40 | extracted comparator and pumps |
| maziq_comp: noise.vn_in_uv | 412.8 | 359.4 | 488.3 | <= 500 | extracted comparator |
| maziq_pump: pump_cell.coarse_step_uv | 748 | 707 | 747 | 286 to 1440 | extracted pump |
| maziq_pump: pump_cell.fine_step_uv | 49.9 | 40.0 | 56.1 | 15 to 58 | extracted pump |

The power row holds at tt alone. The logic and flow rows run once, with no transistor corner. The
settling row is judged at the nominal sample; over the mismatch samples settling took 145 to 230
cycles at tt, 141 to 261 at ss_cold and 148 to 242 at ff_hot. The stretch row of 2 uV is printed
and gates nothing, and it is met at ss_cold alone. Five project rows stand in signoff/pending:
the decision time (design notes 3.2, 3.6, 8.7), the model's start-up offset with noise at seven of
nine samples (10.15, 10.16), the sampled-input shift (8.8), the span of equally good thresholds
at five samples (5.14) and the noise margin at ff_hot (3.8). A comparator with a 20 uA
preamplifier met the noise margin and brought every model sample within 280 uV, but three of
thirty ss_cold samples never locked with it, so it was not kept (design note 3.8). All five
planted faults were caught: a crossed input-pair drain by LVS and a narrow input pair by the noise
row (`signoff/maziq_comp.toml`), a fine-level divider diode with its gate on its source by the
fine step row (`signoff/maziq_pump.toml`), a measurement window one cycle short by the logic bench
and a bias reference diode at ten times its width by the coarse step row of the pump bench
(`signoff/maziq.toml`). The crossings of architecture section 8 are recorded in design notes
section 9.

The thirty-sample run (`make montecarlo`, datasheet section 7) was made on the 20 uA comparator
that was not kept, and stopped after its start-up and noise benches. Its worst samples are listed
below beside the worst of CI's samples of the kept comparator. The thirty-sample run of the kept
comparator has not been made.

| Figure | CI, kept comparator, worst of 4 or 3 samples | 30 samples, 20 uA comparator, worst |
|--------|---------------------------------------------|-------------------------------------|
| startup.offset_uv | 145.7 uV (ss_cold 2) | 154.5 uV (ss_cold 4); ss_cold 2, 15 and 25 never locked |
| startup.settle_cycles | 261 (ss_cold 2) | 1100, the tester's limit (ss_cold 2, 15, 25); 316 among the samples that locked |
| startup.preset_error_mv | 1.91 (ss_cold 2) | 2.27 (ss_cold 26) |
| startup.offset_span_uv | 76.7 uV (ss_cold 2) | 88.9 uV (tt 21) |
| noise.vn_in_uv | 503.4 uV (ff_hot 3) | 386.6 uV (ff_hot 13) |
| model rows | 429 uV offset with noise, 2.98 uV resolution, 4.89 uV step | not run |

The drawn comparator is 26.0 x 43.4 um and the drawn pump 35.6 x 74.0 um, so the core cell is
98.5 x 74.0 um, 14 um taller than the 60 um of the plan. Two clean-clone runs of `.ci/run` at 932a0c0 and 7bf99d5 (the
second changes only signoff/pending's reasons and documents) took 29.4 and 30.0 minutes on 8 cores,
and everything that they started used 195 and 185 CPU minutes. That is over the 150 minutes of the
plan, and the budget is unmet. Every bench ran about 30 % longer than in the run at ba76b00 (147 CPU
minutes), the flow bench, whose work changed little, by 29 %, and the cause has not been found.

## 3. Tools

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45
(d_cosim with Icarus), Icarus Verilog, KLayout's Python module in `$PYTHON_EXE`, Magic and Netgen
(which `signoff` runs for DRC and LVS), Yosys, OpenROAD and OpenROAD-flow-scripts under
`$FLOW_HOME` (the sequencer's stock flow) and the SKY130 PDK under `$PDK_ROOT`. Only a run whose
last line is `SIGNOFF PASS` is signed off. Python packages (numpy, scipy, cocotb, matplotlib,
pytest) are installed into `build/venv` from `requirements.txt`.

## 4. Commands

On a fresh machine two commands set up and run everything. `make whole` builds the sequencer's
Icarus image, draws the layout, sets up the Python environment in `build/venv` and runs the main
job, the whole circuit at tt, printing its counts. `bash .ci/run` installs the system packages
that it needs and runs the tests and every sign-off configuration, as CI does.

The make targets are listed below.

| Command       | What it does                                                          |
|---------------|-----------------------------------------------------------------------|
| `make layout` | Draws maziq_comp, maziq_pump and the core cell into build/layout      |
| `make whole`  | Builds what it simulates, runs the whole-circuit bench at tt and prints its counts |
| `make test`   | Runs the Python and RTL tests, then `signoff run` on every configuration in `signoff/` |
| `make sweeps` | Sweeps pump step, windows and noise in the model's thesis setting, and decimation, first window, windows, filter corner and noise of MAZIQ's model from tests/cases, into doc/sweep_*.csv and .png, and the thesis's Table I beside the model into doc/thesis_table_i.csv |
| `make plots`  | Draws the datasheet curves from a sign-off run's folder (RUNS=build/signoff/maziq/spec) |
| `make supply-run` | Runs the whole circuit at tt with 10 mV rms on VDD, beside the model's prediction |
| `make noise-transient` | Reads the extracted comparator's noise at tt from 14 000 decisions with seeded device noise (about 80 CPU minutes) |
| `make montecarlo` | Runs `montecarlo/maziq.toml` (30 mismatch samples a corner of the start-up, noise and model benches) on 8 cores, then writes doc/montecarlo.csv and two histograms |
| `python -m maziq.model --pump-up 84e-6 ...` | Runs the model in the thesis's setting from given parameters (`--help` lists them) |

`.ci/run` calls `make test`, prints each bench's time and the CPU time of everything that it
started, and fails unless every configuration ends SIGNOFF PASS or OPEN. The crossings of
architecture section 8 are run once outside CI with `signoff run crossings/maziq.toml`, and the
thirty mismatch samples with `make montecarlo`.

## 5. Configurations

The configurations in `signoff/` are listed below.

| Configuration          | Kind   | What it judges                                                  |
|------------------------|--------|-----------------------------------------------------------------|
| signoff/maziq.toml     | models | Every locked row and the project's own rows, on the extracted comparator and pumps where they are drawn, and two planted faults (sequencer window, bias reference) |
| signoff/maziq_comp.toml| analog | The drawn comparator: DRC, LVS, noise on its extraction, two planted faults |
| signoff/maziq_pump.toml| analog | The drawn pump: DRC, LVS, coarse and fine step on its extraction, one planted fault in the fine step's setting element |

Two configurations outside `signoff/` are run once outside CI: `crossings/maziq.toml` (supply,
temperature and process crossings of the blocks' shortest benches) and `montecarlo/maziq.toml`
(thirty mismatch samples at each locked corner, with fixed seeds, of the start-up, noise and model
benches; `montecarlo/summary.py` turns its run into the datasheet's statistics).

## 6. Benches

The transistor benches are ngspice decks in `benches/`. The comparator, noise, xmit, pump, vpre
and timing benches are plain decks. The noise_transient bench (`benches/noise_transient.py`, run by
name only) reads the comparator's noise from its decisions with seeded device noise, beside the
.noise estimate. The preoffset, modeshift, startup, drift and whole benches are command
benches driven by `benches/transient.py`, which renders their decks with the sign-off header and
netlist. The startup, drift and whole benches run the core with the sequencer in d_cosim (Icarus,
`tb/maziq_bench_top.sv` in one of three tester modes) and each runs three decks at every corner
and sample:

1. `benches/noise.sp` gives the comparator's input-referred noise sigma from .noise, at the
   balanced point (vcp - vcn at the correction that balances the latch).
2. `benches/input_path.sp` gives the sampled response of the sense element and input filters,
   loaded by the comparator, to one noise step of one cycle.
3. The transient deck, with a seeded noise source in the domain current that steps on each clock
   rise, just after the sampling instant. The source is the seeded sequence divided by that
   response, so the samples at the comparator are the sequence itself. The sequence is
   antiperiodic in 32 cycles, so any 64 consecutive samples hold each noise value with its
   negative. Each run prints the injected rms at the comparator beside the estimate and fails when
   they differ by more than 10 %, and prints the window mean and the rms error against the
   intended sequence.

The startup bench stops 76 cycles into the first measurement window and counts its last 64, after
the input filters have settled from the clamp release. It reads the offset as the decision
threshold on the noise values of those cycles, the middle of the whole range of splits with the
fewest decisions on the wrong side (`maziq/measure.py`), prints the width of that range
(offset_span_uv), and prints the count's sigma Phi^-1((1 + C/N) / 2) beside it as a cross-check.
It also prints both reservoirs' distance from vpre at the release of the preset
(preset_error_mv) and the mean difference between the sampled inputs and the intended noise
(input_shift_uv). The comparator's own threshold on its sampled inputs is printed apart, because
the latch kick left at the sampling instant shifts the inputs in both modes (design notes 5.8).

The pre-offset is a 21 mV threshold shift added to the delvto of every finger of the input pair on
one side, found in the netlist by its nets (gate on inp, drain on an), so the shift is the same on
the schematic and on an extracted comparator. The drift bench shifts each side in turn. The
modeshift bench holds the correction that nulls the same shift and compares the comparator inputs
while clamped and over a whole 200-cycle window connected to the filters, with the noise source
off. The pump bench finds the held correction D, takes A_cal at D and the steps of both gears at
vpre and vpre +/- D/2, and reads the fine reservoirs' drift over a 200-cycle hold from raw vectors.
The vpre bench loads the preset buffer with both reservoirs and steps its load, and the timing
bench measures the second pump pulse against the end of a 10 uV decision.

The `model` bench (`benches/model.py`) simulates the comparator's noise, the pump deck, the
modeshift deck, k_ps and the input path's response to VDD at its corner and sample, builds the
behavioural model of `maziq/model.py` from them and prints the resolution of one reading and of a
step (two readings) and the start-up offset over seeded runs with noise present during
calibration. The `agreement` bench runs the extracted core's start-up and the
model's at the same corner with the same noise sequence and prints the difference in settling,
whole and for the coarse part alone.
The `logic` bench runs the cocotb bench of the sequencer against the Python class
`maziq/sequencer.py` and the reset test, and the `flow` bench runs the stock flow of
`flow/run_flow.sh` and reads its slacks and routing violations. The datasheet is
`doc/datasheet.rst`.
