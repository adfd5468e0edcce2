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

The table gives every figure measured so far, with the run that made it.

| Figure               | Value                  | Limit     | Run                                      | Source    |
|----------------------|------------------------|-----------|------------------------------------------|-----------|
| noise.vn_in_uv       | 349 (tt), 312 (ss_cold), 449 (ff_hot) | <= 500 | `signoff sim signoff/maziq.toml noise` | schematic, .noise estimate |
| comp.a_cal           | 0.33 (tt), 0.32 (ss_cold), 0.34 (ff_hot) | >= 0.2 | `signoff sim signoff/maziq.toml comp` | schematic |
| comp.decision_ns     | 3.55 (tt), 3.14 (ss_cold), 4.15 (ff_hot) | <= 4 | `signoff sim signoff/maziq.toml comp` | schematic |
| comp.precharge_v     | 1.40 (tt), 1.02 (ss_cold), 1.76 (ff_hot) | >= 0.4 | `signoff sim signoff/maziq.toml comp` | schematic |
| comp.dec_holds       | 1 at every corner      | >= 1      | `signoff sim signoff/maziq.toml comp`    | schematic |
| comp.power_uw        | 38.4 (tt)              | <= 40     | `signoff sim signoff/maziq.toml comp`    | schematic, comparator alone |
| whole.count_split    | 256                    | >= 100    | `make whole` (whole bench, tt)           | schematic, no injected noise |
| whole.sign_errors    | 0                      | <= 0      | `make whole` (whole bench, tt)           | schematic |
| whole.disabled_change | 0                     | <= 0      | `make whole` (whole bench, tt)           | schematic |
| Settling, end of preset to DONE | 79 cycles   |           | `make whole` (whole bench, tt, no pre-offset) | schematic |
| Sequencer window test | 800 checks, 0 failed  |           | `make test-rtl`                          | RTL       |

The whole bench does not yet inject the comparator's noise, so every decision at +/-1 mV agrees
and the split is the largest possible. The whole-bench figures predate the comparator's low-phase
calibration foot and have not been taken again. Every open row is listed in `signoff/pending`,
which CI prints.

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
