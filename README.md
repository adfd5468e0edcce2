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

| Block        | File                       | State                          |
|--------------|----------------------------|--------------------------------|
| maziq_sense  | spice/maziq_sense.spice    | first cut                      |
| maziq_xmit   | spice/maziq_xmit.spice     | first cut                      |
| maziq_comp   | spice/maziq_comp.spice     | first cut                      |
| maziq_pump   | spice/maziq_pump.spice     | first cut                      |
| maziq_bias   | spice/maziq_bias.spice     | first cut                      |
| maziq_detect | spice/maziq_detect.spice   | first cut                      |
| maziq_core   | spice/maziq_core.spice     | wiring                         |
| maziq_seq    | rtl/maziq_seq.sv           | first cut, window test passes  |

## 2. Results

Every figure below comes from the schematic netlists (no layout is drawn yet). All of them were
printed by one run of `.ci/run` (`signoff run signoff/maziq.toml`, which ended SIGNOFF OPEN), and
`signoff sim signoff/maziq.toml BENCH --corner C` reprints any one of them. The transient benches
inject the comparator's own .noise estimate at the sense input, as described in section 5.

| Figure | tt | ss_cold | ff_hot | Limit |
|--------|----|---------|--------|-------|
| whole.count_split | 256 | 256 | 246 | >= 100 |
| whole.sign_errors | 0 | 0 | 0 | <= 0 |
| whole.disabled_change | 0 | 0 | 0 | <= 0 |
| whole.power_uw | 74.9 | (57.8) | (114.2) | <= 110 at tt |
| startup.settle_cycles | 139 (132 to 152) | 288 (216 to 348) | 122 (118 to 129) | <= 256 |
| startup.offset_uv | 39 (16 to 99) | 16 (64 to 230) | 34 (5 to 85) | <= 300 |
| startup.preset_level_v | 0.948 | 0.798 | 1.167 | |
| preoffset.pre_offset_mv | 20.10 | 20.19 | 20.05 | >= 20 |
| drift.drift_uv | | | 0.51 | <= 50 at ff_hot |
| noise.vn_in_uv | 349 | 312 | 449 | <= 500 |
| comp.a_cal | 0.33 | 0.32 | 0.34 | >= 0.2 |
| comp.decision_ns | 3.55 | 3.14 | 4.15 | <= 4 |
| comp.precharge_v | 1.40 | 1.02 | 1.76 | >= 0.4 |
| comp.dec_holds | 1 | 1 | 1 | >= 1 |

The startup figures give the nominal run and, in parentheses, the range over four mismatch
samples. The power row holds at tt alone, so the other corners are printed for information. Two
rows are unmet, settle at ss_cold and the decision time at ff_hot, and both stand with their
reasons in `signoff/pending`, which CI prints with every other open row. The sequencer's window
test (`make test-rtl`, RTL) passes its 800 checks. In that CI run the whole bench took 23 minutes
a corner and the startup bench 8 to 15 minutes a sample on 8 cores.

## 3. Tools

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45
(d_cosim with Icarus), Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last
line is `SIGNOFF PASS` is signed off. Python packages are installed into `build/venv` from
`requirements.txt`.

## 4. Commands

| Command      | What it does                                                   |
|--------------|----------------------------------------------------------------|
| `make whole` | Runs the whole-circuit bench at tt and prints its counts       |
| `make test`  | Runs the Python and RTL tests, then `signoff run signoff/maziq.toml` |

## 5. Benches

The transistor benches are ngspice decks in `benches/`. The comparator, noise, preoffset, xmit and
pump benches are plain decks. The startup, drift and whole benches run the core with the sequencer
in d_cosim (Icarus, `tb/maziq_bench_top.sv` in one of three tester modes) and are driven by
`benches/transient.py`, which runs three decks at each corner and sample:

1. `benches/noise.sp` gives the comparator's input-referred noise sigma from .noise.
2. `benches/input_path.sp` gives the sampled response of the sense element and input filters to
   one noise step of one cycle.
3. The transient deck, with a seeded noise source that steps once a cycle in the domain current.
   The source is the seeded sequence divided by that response, so the samples at the comparator
   are the sequence itself, uncorrelated from cycle to cycle. The sequence is antiperiodic in half
   a window, so every measurement window holds each noise value with its negative.

The offset is converted from the first window's count C over N decisions as
sigma Phi^-1((1 + C/N) / 2) (`maziq/measure.py`). A window whose decisions all agree only bounds
the offset from below, so such a run prints no offset and fails. Each run prints the injected rms at the
comparator input beside the estimate and fails when they differ by more than 10 %.

The 20 mV pre-offset is added to the delvto of the input device on inp (startup, preoffset) and,
in the drift bench, to each input device in turn.
