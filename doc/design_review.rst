=========================
MAZIQ Design Review Table
=========================

1. Review of the plan
=====================

The plan was reviewed before design work by working concrete cases through it. Each row below
gives the failing case, its severity, the fix carried by the design, and the test or run that
covers it. A run marked *later* is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A latch of standard devices precharges to VDD - \|Vtp\| - Vtn, about 0.2 V at tt and below
       zero at ss_cold, so it has no gain at its metastable point.
     - blocker
     - Latch and equalizer from pfet_01v8_lvt devices.
     - ``comp`` bench rows comp_precharge and comp_decision at every corner; noise and whole at
       ss_cold.
   * - R2
     - A held correction D biases the noisy loop by about 1.25 sigma D / S per pump event.
     - blocker
     - A_cal of at least 0.2, source span of at least 0.8 V, decimation by 8 in the fine gear,
       pre-offset as a threshold shift inside the comparator.
     - Pump step rows at D = 0 and at the held correction of both signs at every corner
       (``pump`` bench, which measures A_cal at the corner's reservoir level), startup with the
       shift at every corner and mismatch sample on the drawn comparator and pumps, row
       model_offset with both gears' up and down steps at the reservoir level.
   * - R3
     - A diode reducer sets the gear ratio, which then spreads by 2.7 over the corners.
     - major
     - The gear capacitor on the transfer node sets the coarse step, the diodes only trim levels.
     - Coarse-step minimum and fine-step maximum rows at every corner (``pump`` bench), the
       in-situ coarse step printed by startup (coarse_step_input_uv), row resolution
       (``model`` bench, both gears' steps from the pump deck at the corner, every corner and three
       mismatch samples).
   * - R4
     - Calibration on transistors runs without noise, and C/G reads a 300 uV offset as 267 uV.
     - major
     - Offset converted as sigma Phi^-1((1 + C/N) / 2).
     - ``tests/test_measure.py`` known answers (factor of 2, sign, garbled and missing counts),
       used by the startup bench; row model_offset (``model`` bench, comparator noise present
       during calibration, every corner); ``tests/test_model.py`` CDF slopes.
   * - R5
     - An output NAND latch sees both inputs active during precharge, so every cycle reads as one.
     - major
     - Set and reset detectors that conduct only on a differential, cleared in the low phase.
     - ``comp`` row comp_dec_holds; whole.sign_errors.
   * - R6
     - A calibration pair on the input pair's tail has Vgs near zero.
     - major
     - The calibration pair has its own clocked foot to VSS.
     - ``comp`` row comp_a_cal.
   * - R7
     - A TEST_EN or SCAN_EN change near a window edge leaves a partial window in the count.
     - major
     - TEST_EN and SCAN_EN synchronisers, and a window register added to the count only for whole
       windows.
     - ``tb/seq_window_tb.sv`` and the cocotb bench (``logic`` bench, row logic_bench) step the
       TEST_EN fall and the SCAN_EN rise through every cycle of a window; whole drops TEST_EN in
       mid-window.
   * - R8
     - The reservoirs start near VSS when released with the comparator clock, and settling fails.
     - major
     - The bias starts with TEST_EN and the reservoirs are preset to vpre for 32 cycles.
     - startup and whole start from TEST_EN low, and startup prints the reservoir level at the
       release (preset_level_v).
   * - R9
     - VDD noise against the domain's 100 pF on VDDD becomes a differential drop.
     - major
     - 100 pF assumed on VDDD, filter corner 1 to 4 MHz, filters track in every mode.
     - row resolution, with the input path's sampled response to VDD from ``benches/model_path.sp``
       and 10 mV rms of supply noise.
   * - R10
     - The offset budget left out the window residual and the count estimate.
     - major
     - Systematic terms within 150 uV and random terms within 50 uV rms.
     - startup.offset_uv at every corner and its four mismatch samples on the drawn comparator
       and pumps, read as a decision threshold with the count beside it.
   * - R11
     - CI time did not close at 0.6 to 0.9 s a cycle.
     - major
     - Sequencer in d_cosim, 0.5 ns maximum step, only measured nodes saved.
     - Bench times printed by ``.ci/run``.
   * - R12
     - A calibration pair whose Vgs follows VDD couples supply noise through the held correction.
     - major
     - Reservoirs and calibration pair referenced to VSS, cascoded tail.
     - row resolution, with k_ps from ``benches/model_kps.sp`` (comparator trip at VDD +/-50 mV with
       the correction held).
   * - R13
     - Drift was budgeted as random when it is a mean that cancels in a step.
     - minor
     - Budget corrected.
     - row resolution, with the held correction's leakage from the pump deck at the corner.

2. Second review of the plan
============================

Five further cases were found by reading the plan and the specification. Their state is given
below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 40

   * - Case
     - Failing case
     - State
     - Action
   * - S1
     - Counting settling only to the first reversal hides a start-up of 280 to 405 cycles, since a
       200-cycle fine window follows lock.
     - fixed
     - The first fine window is 96 cycles, its first 32 at one request per decision. Settling is
       counted from the end of the preset to DONE by the tester in ``tb/maziq_bench_top.sv``, and
       the startup bench prints it with the 20 mV pre-offset applied.
   * - S2
     - Calibration without noise hides a fine-gear residual near 88 uV rms.
     - fixed
     - The first fine window starts at M = 1. The model's start-up offset with noise during
       calibration (magnitude of the mean plus 3 sigma over 3210 seeded start-ups) gets row model_offset of 300 uV
       at every corner. It read 358, 316 and 412 uV with a 64-cycle first fine window, so the
       window is 96 cycles (design note 10.3).
   * - S3
     - A drift bench that locks with vcp near vcn sees no differential leakage.
     - fixed
     - The drift bench locks twice, with the 20 mV shift on xmi1 and then on xmi2, and reports the
       larger change of vcp - vcn over the held window. A_cal is taken from the two held
       corrections of the same run.
   * - S4
     - A synchronized SCAN_EN delays shifting, so a 24-clock readout returns a quarter of the count.
     - fixed
     - SCAN_EN passes through a two-flop synchroniser, as TEST_EN does (R7). The first shift is on
       the third falling edge after SCAN_EN rises, so SCAN_OUT shows bit 23 on rising edges 1 to 3
       and a reader samples rising edges 3 to 26, with SCAN_EN held high for 24 falling edges. The
       tester, the window test and the cocotb bench read it that way (design note 10.2).
   * - S5
     - Noise filtered by the input path is correlated, so 200 decisions are worth about 22.
     - fixed
     - The source is divided by the input path's sampled response, so the samples at the
       comparator are the seeded sequence itself. The sequence is antiperiodic in half a window,
       so every window holds each value with its negative wherever it starts, and its magnitudes
       are the quantiles of the normal distribution. ``tests/test_injection.py`` checks the
       pairing and the inverse, and every run checks the injected rms against the estimate.

3. Review of the first whole circuit
====================================

The first whole circuit on transistors was read as netlists, bench logs and waveforms of a
clean-clone CI run, and some of its decks were run again. The cases found are listed below with
the fix and the run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The injection left a mean of -100 to -300 uV at the comparator in the window at ss_cold,
       and the offset row read it.
     - major
     - The source steps on the clock rise, so the path no longer rectifies it (design notes 5.7).
       The offset is read as a decision threshold on the injected noise values, with the count as
       a cross-check (5.8). The mode shift gets a row of its own.
     - startup prints input_mean_uv, injection_error_rms_uv, wrong_side_decisions and
       offset_count_uv at every corner and sample; row mode_shift (``modeshift`` bench) at every
       corner.
   * - L2
     - The noise bench held vcp = vcn, so with mismatch the latch sat off balance and two ss_cold
       samples read over 500 uV.
     - major
     - The estimate is taken at the balanced point found by a bisection on vcp - vcn (5.9).
     - ``noise`` bench prints correction_mv beside vn_in_uv; row noise at every corner.
   * - L3
     - Settling at ss_cold took 288 cycles because the coarse step there was a third of the step
       at tt.
     - major
     - The coarse gear charges from the rails and the pfet hold switches complete every share
       (design notes 6.4 and 6.5). On the drawn pump the coarse step spreads by 1.45 over the
       corners, and settling is 135, 197 and 132 cycles at tt, ss_cold and ff_hot.
     - row settle at every corner; pump step rows at every corner.
   * - L4
     - The bench time summed to about 247 minutes, over CI's budget.
     - major
     - reltol=1e-3 and KLU in the transient benches, startup stopped 64 cycles into the window, the
       disabled check folded into the whole bench's second window, the mode shift on a short bench
       (5.10), trtol 3 with the XSPICE devices (5.12) and a shorter pump bench (6.2, 6.3).
     - ``.ci/run`` prints the CPU time of everything it starts.
   * - L5
     - A drawn comparator's own offset could take the pre-offset below 20 mV.
     - minor
     - The threshold shift is 21 mV, on every finger of the inp side.
     - row pre_offset on the extracted comparator at every corner.
   * - L6
     - The decision took 4.15 ns at ff_hot.
     - minor
     - Three recorded attempts on the schematic (best 4.03 ns) and three on the drawing (design
       notes 3.2 and 8.7). Unmet on the extracted comparator (5.45, 4.92 and 6.30 ns) and pending;
       every decision still ends within the 12.5 ns high phase and dec holds at every corner.
     - row comp_decision at every corner.
   * - L7
     - The pump bench read five eighths of the step, and A_cal at 0.9 V.
     - major
     - The bench samples in idle cycles around groups of 16 requests, measures A_cal at the
       corner's reservoir level and presets pumps at +/-D/2 (design note 6.2). The fine step stays
       over the plan on the drawn pump (76 to 150 uV) and is pending after three attempts.
     - pump step rows at D = 0 and at the held correction, every corner.
   * - L8
     - The CI budget left out fault copies and other configurations, the coarse step spread 4.7
       over the corners, and a fault patched into a drawn schematic alone moves no extracted row.
     - major
     - CPU time of the whole CI run printed; coarse-step spread addressed with L3; the circuit
       fault patches the schematic and the drawing together.
     - ``.ci/run`` CPU line; the two faults of ``signoff/maziq_comp.toml`` (LVS, noise row).
   * - L9
     - At ss_cold the fourth mismatch sample ended its first window with every decision zero,
       and the correction at which the comparator turned over kept rising during calibration.
     - major
     - The vpre replica chain stays on while disabled, and the reference diode drives vbn without
       the pass gate that sat near its threshold at ss_cold (design notes 4.2 and 4.3).
     - row offset at every corner and sample; row settle at every corner.
   * - L10
     - A time reversal of 133 ps in the Icarus shim failed a run by the 100 ps rule although no
       input of the sequencer changed inside it.
     - minor
     - Each reversal is judged against the saved clk and dec, widened by the model's 100 ps
       delay, and a run fails on one that crosses an edge (design note 5.11).
     - tests/test_measure.py; every startup, drift and whole run.
   * - L11
     - ngspice held every transient bench to trtol 1 because the circuit holds XSPICE devices.
     - minor
     - xtrtol=3 in the startup, drift and whole decks, checked against a run at reltol=1e-4
       (design note 5.12); the whole bench no longer sets device bypass.
     - ``.ci/run`` CPU line.


4. Review of the model and the sequencer
========================================

Building the model, the sequencer's bench and its flow found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - With the comparator's noise present during calibration, the start-up offset over seeded
       runs was 358, 316 and 412 uV (magnitude of the mean plus 3 sigma) with the 64-cycle first
       fine window, against 300 uV.
     - major
     - First fine window of 96 cycles (design note 10.3).
     - row model_offset at every corner; row settle at every corner.
   * - M2
     - SCAN_EN fed about 30 flops without the synchroniser of the plan.
     - major
     - Two-flop synchroniser, scan timing stated in the datasheet (design note 10.2).
     - row logic_bench (SCAN_EN stepped through every cycle of a window), whole bench scan read.
   * - M3
     - The path from dec through the 24-bit sum into the count left little of the time between a
       6.3 ns decision and the falling edge.
     - major
     - The window joins the count one edge later, from the registered window (design note 10.1).
     - rows flow_setup and flow_hold with dec's input delay at 7 ns.
   * - M4
     - The drift bench counted the last calibration event, which completes in the first cycle of
       the measurement window, as drift.
     - major
     - The hold is read from two cycles into the window (design note 10.6).
     - row drift.


5. Review of the drawn core, the model and the sequencer
========================================================

The landed core with the comparator and pumps drawn, the model and the sequencer's benches was run
from a clean clone and its logs, waveforms and extracted netlists were read. The cases E1 to E10
came from that reading, and the cases N1 to N6 were found while mending them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With noise present during calibration the model's start-up offset was 313.2 uV at ff_hot
       sample 1, over 300 uV, because the fine step was 141 to 155 uV at the input at ff_hot.
     - major
     - The fine transfer node carries only four minimum switches, the coarse gear moved to the
       stack node, and the fine levels are a narrower divider of the source chain (design notes
       6.6, 6.7). The fine event is 14 to 31 uV at the input. The narrow span leaves the R2 bias
       (N5), so model_offset stays unmet after three attempts (design note 10.10).
     - rows pump_fine_d0 and pump_fine_held at every corner, model_offset at every corner and
       its three samples, pump_fine_step on the drawn pump, the planted reducer fault.
   * - E2
     - The 32-cycle preset left the reservoirs at 1.507 V against vpre 1.169 V at ff_hot, 0.921
       against 0.962 V at tt and 0.770 against 0.818 V at ss_cold, so the model's steps and gain
       were taken at a level the loop did not hold.
     - major
     - A unity-gain OTA on the replica's mid drives vpre while pre is high (design note 4.4),
       and the preset switches are an lvt nfet and pfet pair with a local inverter of pre (design
       note 6.9). The pump bench takes A_cal at the held correction and prints the
       level held at DONE (design note 5.13).
     - rows preset_settled at every corner and its four samples, vpre_stability.
   * - E3
     - The model's drift came from .meas readings with 7 digits, in steps of 1.25 uV.
     - major
     - Drift from the raw vectors of a 200-cycle hold after the last event (design note 5.13).
     - model bench figures drift_input_uv and leak_slope_per_cycle at every corner and sample.
   * - E4
     - The start-up offset was fitted on cycles that carried the filters' release transient, and a
       tied split was broken toward 0 uV.
     - major
     - The tester counts from 12 cycles after the release, and the fit takes the middle of the
       whole range of equally good thresholds (design note 5.14). The modeshift bench averages
       a whole window from its first connected cycle (design note 5.15).
     - rows offset_span at every corner and its four samples, mode_shift; tests of
       maziq/measure.py on tied splits.
   * - E5
     - A step is read as two readings, with sqrt(2) the spread of one: 6.06 uV at an ff_hot
       sample.
     - major
     - The model prints resolution_step_uv, 3 sigma of the difference of two independent readings.
     - row resolution_step at every corner and its three samples.
   * - E6
     - clk_b coupled 0.90 fF onto inn and 0.085 fF onto inp, and the sampled inputs carried -370
       to -470 uV.
     - major
     - inp and inn drawn as a pair over the foot source between vss spines under a met2 vss plate
       (design note 8.8). The modeshift bench's sampled inputs fell to -80 to -93 uV, and the
       clock couplings to under 0.02 fF. The startup bench still reads 82 to 133 uV, the latch kick
       of one-sided decisions, and the row stands in signoff/pending.
     - row input_shift at every corner; the model takes the clamped and connected shifts of its
       own corner and sample.
   * - E7
     - At ff_hot the second pump pulse rose at 5.17 ns, inside the 6.30 ns decision.
     - minor
     - The comparator flags its decision (port decided), and the detect block starts the second
       pulse from a delayed copy of that flag and ends it with CLK (design note 11.1).
     - row pulse_margin at every corner.
   * - E8
     - The agreement figure included the fixed 96-cycle first fine window.
     - minor
     - The agreement bench prints coarse_error_pct for the cycles before lock.
     - agreement bench at every corner.
   * - E9
     - The count saturates near 150 uA, while a gated domain's leakage at ff_hot can exceed it, and
       the bypass measured 2.4 to 3.5 ohm at the crossings.
     - observation
     - None here. The range belongs to the second sense range and the drawn bypass to the drawing
       of maziq_sense.
     - listed in signoff/pending with the blocks not drawn yet.
   * - E10
     - ``make whole`` on a fresh clone stopped because it did not draw the layout that its
       configuration names, and ``make supply-run`` had the same gap.
     - major
     - Both targets build the layout first.
     - ``make whole`` on a fresh clone with an empty HOME.
   * - N1
     - The vpre followers ran at the replica chain's current, 9 nA at ss_cold, and sat 20 to 85 mV
       above its mid.
     - major
     - The OTA buffer of E2 (design note 4.4).
     - rows preset_settled and vpre_stability.
   * - N2
     - A buffer whose tail switches on with pre kicked the replica's mid by 250 mV through its
       input device, and at ss_cold the chain restores it only at nA.
     - major
     - A 0.25 uA trickle holds the tail near its level and 1.8 pF holds mid (design note 4.4).
     - row preset_settled at ss_cold and its samples.
   * - N3
     - Fitted on settled cycles, the nominal start-up offset at tt is 116 uV, where the fit over
       the release transient had printed 0.
     - major
     - The fit of E4. The offset row now reads the calibration residual, which the fine step sets.
     - row offset at every corner and its four samples.
   * - N4
     - The fine reservoirs' own leakage moves the held correction by under 0.01 uV at the input
       over a window at ff_hot, while the drift bench reads 0.97 uV there (0.18 uV at reltol=1e-4), so the model's
       drift does not match the core's.
     - minor
     - None in the model. The drift bench's reading is set partly by its integration tolerance
       (design note 5.16), and the cause of the rest is open.
     - model bench drift_input_uv beside the drift bench's drift_uv at ff_hot.
   * - N5
     - With the narrow fine span the fine event that moves the held correction away from zero is
       19 % smaller than the one that moves it back, and the noisy loop's start-up offset mean is
       -106 to -134 uV, so the model's offset is 323 to 379 uV.
     - major
     - Three attempts (design note 10.10); fine levels that follow the reservoir removed the
       dependence but left the common mode without a restoring force, and were not kept.
     - row model_offset, in signoff/pending.
   * - N6
     - The fine step is a twentieth of the coarse step, and the 96-cycle first window with 32
       cycles at one request per decision left the transistor start-up 368 uV from balance at
       ss_cold.
     - major
     - First fine window of 128 cycles, 96 at one request per decision (design note 10.9).
     - row offset at every corner and its four samples; row settle.

6. Review of the margin over mismatch
=====================================

The comparator, the model's sweeps and the sequencer's settings were changed for margin, and the
start-up, noise and model benches were run at thirty mismatch samples a corner
(montecarlo/maziq.toml, datasheet section 7). The cases M1 to M8 came from those runs and from
the sweeps.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The extracted comparator's noise was 488 uV at ff_hot, within the locked 500 uV by 2 %,
       and the 2 uV stretch resolution needs about 360 uV.
     - major
     - A preamplifier tail at 20 uA with the input pair, loads and calibration pair widened read
       316, 285 and 376 uV (design note 3.5), but it was not kept (M9). None in the kept design.
     - row noise_margin (425 uV) at every corner and three samples, in signoff/pending.
   * - M2
     - The sequencer cleared the fine loop's net count at the end of every measurement window and
       dropped up to M - 1 calibration decisions each time.
     - major
     - The net count is carried over the measurement window in the RTL and the register model
       (design note 10.14).
     - logic bench (cocotb against the register model), model rows.
   * - M3
     - The model's 3 sigma resolution from 30 seeds scatters by about 13 % from run to run, and
       the stretch row's pass at ss_cold was a favourable draw of seeds.
     - major
     - The model bench also prints the resolution from the autocovariance of the held offsets
       over every segment (resolution_stationary_uv, design note 10.13).
     - model bench at every corner and sample.
   * - M4
     - The first comparison with the thesis took the gain as the slope at zero over all cycles,
       while Table I reads a line through the count against the input, so the gain column was
       not reproduced.
     - minor
     - The thesis setting fits the same line through 21 inputs (design note 10.17); gains within
       6.8 % but for the two cases of unequal windows.
     - tests/test_thesis.py (gain at 1, 2, 4 and 7 times the noise within 15 %).
   * - M5
     - The start-up offset with noise was 323 to 506 uV, set by the last cycles of the first fine
       window at one request per decision.
     - major
     - The first fine window ends with 64 cycles at one request per 2 net decisions (design note
       10.15). With the 20 uA preamplifier of M1 every sample was within 280 uV, but that
       comparator was not kept.
     - row model_offset at every corner and its three samples, in signoff/pending.
   * - M6
     - The wider input pair of M1 doubled the sampled-input shift to 204 uV at tt, and over the
       thirty samples it reached 342 uV.
     - major
     - The wider pair was not kept (M9). Calibration nulls the clamped part and the model carries
       both shifts.
     - row input_shift, in signoff/pending.
   * - M7
     - The locked settling row is judged at the nominal sample, and the thirty samples show
       start-ups of more than 256 cycles (272 at tt sample 25, 301 at ss_cold sample 13).
     - major
     - None yet. The slowest samples are those with the largest sampled-input shift.
     - settle over thirty samples (datasheet section 7), run on the comparator of M1; no row of CI
       judges the samples.
   * - M8
     - With the comparator of M1, A_cal at the held correction was 0.199 at ss_cold in the pump
       bench, just under the 0.2 of the calibration budget, while the comparator bench read 0.247
       at balance.
     - minor
     - That comparator was not kept (M9).
     - pump bench a_cal at every corner; row comp_a_cal at balance.
   * - M9
     - With the comparator of M1 the coarse gear never locked at ss_cold samples 2, 15 and 25 of
       thirty: the calibration pair's reach, its foot current over the input pair's
       transconductance, fell by a third and no longer cancelled the pre-offset with the sample's
       own offset. CI's four samples include sample 2, so the locked offset row would have failed.
     - critical
     - The comparator returned to the 10 uA preamplifier (design note 3.8). A quieter comparator
       must raise the foot current with the input pair's, which the power limit does not allow
       today.
     - row offset at ss_cold sample 2; the thirty-sample run outside CI.
   * - M10
     - Read from decisions with seeded device noise, the comparator of M1 showed 438 uV against
       its .noise estimate of 316 uV, and the latch's own devices read 1.98 times their part of
       the estimate while the latch is released from precharge.
     - major
     - None yet. The noise rows judge the .noise estimate (design note 3.7); a lower precharge
       level or a latch released from balance is the next design point.
     - make noise-transient, outside CI.
