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
     - Pump steps at D = 0 and at the held D (``pump`` bench), startup with the shift at every
       corner and mismatch sample, model offset (*later*).
   * - R3
     - A diode reducer sets the gear ratio, which then spreads by 2.7 over the corners.
     - major
     - The gear capacitor on the transfer node sets the coarse step, the diodes only trim levels.
     - model.resolution_uv at every corner (*later*).
   * - R4
     - Calibration on transistors runs without noise, and C/G reads a 300 uV offset as 267 uV.
     - major
     - Offset converted as sigma Phi^-1((1 + C/N) / 2).
     - ``tests/test_measure.py`` known answers (factor of 2, sign, garbled and missing counts),
       used by the startup bench; model offset (*later*).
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
     - TEST_EN synchronizer, and a window register added to the count only for whole windows.
     - ``tb/seq_window_tb.sv`` steps the TEST_EN fall and the SCAN_EN rise through every cycle of a
       window; whole drops TEST_EN in mid-window.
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
     - model.resolution_uv with the path (*later*).
   * - R10
     - The offset budget left out the window residual and the count estimate.
     - major
     - Systematic terms within 150 uV and random terms within 50 uV rms.
     - startup.offset_uv over every corner and sample (*later*).
   * - R11
     - CI time did not close at 0.6 to 0.9 s a cycle.
     - major
     - Sequencer in d_cosim, 0.5 ns maximum step, only measured nodes saved.
     - Bench times printed by ``.ci/run``.
   * - R12
     - A calibration pair whose Vgs follows VDD couples supply noise through the held correction.
     - major
     - Reservoirs and calibration pair referenced to VSS, cascoded tail.
     - model.resolution_uv with simulated k_ps (*later*).
   * - R13
     - Drift was budgeted as random when it is a mean that cancels in a step.
     - minor
     - Budget corrected.
     - model.resolution_uv with drift (*later*).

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
     - The first fine window is 64 cycles, its first 32 at one request per decision. Settling is
       counted from the end of the preset to DONE by the tester in ``tb/maziq_bench_top.sv``, and
       the startup bench prints it with the 20 mV pre-offset applied.
   * - S2
     - Calibration without noise hides a fine-gear residual near 88 uV rms.
     - partly fixed, model *later*
     - The first fine window starts at M = 1. The model's 3-sigma offset with noise during
       calibration is to be gated when the model is built.
   * - S3
     - A drift bench that locks with vcp near vcn sees no differential leakage.
     - fixed
     - The drift bench locks twice, with the 20 mV shift on xmi1 and then on xmi2, and reports the
       larger change of vcp - vcn over the held window. A_cal is taken from the two held
       corrections of the same run.
   * - S4
     - A synchronized SCAN_EN delays shifting, so a 24-clock readout returns a quarter of the count.
     - fixed
     - SCAN_EN is synchronous to CLK. The first falling edge that sees it high shifts, so SCAN_OUT
       shows bit 23 on the first rising edge and bit 0 on the 24th. The tester and the window test
       read it that way.
   * - S5
     - Noise filtered by the input path is correlated, so 200 decisions are worth about 22.
     - fixed
     - The source is divided by the input path's sampled response, so the samples at the
       comparator are the seeded sequence itself. The sequence is antiperiodic in half a window,
       so every window holds each value with its negative wherever it starts, and its magnitudes
       are the quantiles of the normal distribution. ``tests/test_injection.py`` checks the
       pairing and the inverse, and every run checks the injected rms against the estimate.
