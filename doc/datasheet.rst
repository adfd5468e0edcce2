========================================
MAZIQ Quiescent-Current Sensor Datasheet
========================================

1. Description
==============

MAZIQ is a self-calibrating built-in quiescent-current sensor for the gated digital baseband
domain of a SKY130 radio SoC. The domain's supply current flows through a 10 ohm poly sense
element between VDD and VDDD. A stochastic comparator decides the sign of the drop against its own
noise once every 40 MHz cycle, so near zero the up/down count of its decisions is proportional to
the drop, with a gain of 0.798 N / sigma counts per volt over N cycles. Measurement windows of 200
cycles alternate with calibration windows of 200 cycles, in which the comparator inputs are
clamped to VDD and twin charge pumps null its offset. The count is 24 bits wide and is scanned out
serially.

Start-up calibration runs in two gears. The coarse gear pumps once per decision until the
decisions reverse 4 times in 16 cycles. The fine gear then runs a first window of 128 cycles, the
first 64 at one request per decision and the rest at one request per 2 net decisions, raises DONE
and starts the first measurement window. In the calibration windows that follow it requests once
per 8 net decisions, and its net count is carried over each measurement window.

The macro contains the blocks below. The comparator and the pump are drawn by a klayout.db script
and are judged on their extracted netlists. The other analog blocks are schematics.

============ ====================================================================== ===========
Block        Function                                                               State
============ ====================================================================== ===========
maziq_sense  10 ohm res_generic_po with Kelvin taps, pfet_01v8 bypass for mission    schematic
maziq_xmit   PMOS pass gates, RC filters (1 to 4 MHz), clamp to VDD in calibration  schematic
maziq_comp   NMOS preamplifier, low-threshold latch, calibration pair, output latch drawn
maziq_pump   Charge pump with transfer node, gear capacitor, MOS reservoir, hold     drawn
maziq_detect Comparator clock gate, pulse pairs for both pumps                      schematic
maziq_bias   Cascode mirror from IREF, vpre buffer on a replica of the source levels  schematic
maziq_seq    Synchronisers, start-up, windows, decimation, count, scan              RTL
============ ====================================================================== ===========

The block diagram is shown below.

::

   VDD ──┬─ maziq_sense ─ sp,sn ─ maziq_xmit ─ inp,inn ─ maziq_comp ─ dec ─► maziq_seq ◄─ CLK, RST_N
         │   (10 ohm)              (clamp)                 ▲ vcp,vcn          │  ◄─ TEST_EN, SCAN_EN, SCAN_IN
   VDDD ─┘                                                 │                  ├─► DONE, SCAN_OUT
                                 maziq_bias ─ vpre ─ maziq_pump x 2 ◄─ maziq_detect ◄─ up, dn, gear, pre

2. Pins
=======

The sense drop is V(sp) - V(sn), positive when current flows into the domain, and a positive drop
gives a positive count. The pins are listed below.

======== ====== =======================================================================
Pin      Dir    Description
======== ====== =======================================================================
VDD      supply 1.62 to 1.98 V, the sensor's supply and the upstream end of the element
VSS      ground Ground
VDDD     inout  Downstream end of the sense element, the domain's rail (100 pF on it)
IREF     input  Bench reference current, 5 uA +/-10 %, sunk by the pin
CLK      input  40 MHz, 45 to 55 % duty cycle
RST_N    input  Asynchronous reset of the sequencer and the count, active low
TEST_EN  input  High enables the sensor, low is mission mode with the bypass on
SCAN_EN  input  High shifts the count out on CLK
SCAN_IN  input  Serial input of the count chain
SCAN_OUT output Serial output, MSB first
DONE     output Start-up calibration has locked and the first measurement window runs
======== ====== =======================================================================

3. Operating Conditions
=======================

The sensor is specified over the conditions below. The three corners that every row is judged at
are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (ff,
1.98 V, 85 C, low resistors and capacitors).

=================== ================ =======================================
Condition           Range            Note
=================== ================ =======================================
VDD                 1.62 to 1.98 V
Temperature         -40 to 85 C
CLK                 40 MHz
IREF                5 uA +/-10 %
Capacitance on VDDD 100 pF           the domain's own decoupling
Supply noise        10 mV rms        white to 20 MHz, for the resolution row
=================== ================ =======================================

4. Modes and Scan Readout
=========================

In mission mode (TEST_EN low) the bypass is on, the comparator inputs are clamped to VDD, the
comparator clock and the bias are off, and the count is held. TEST_EN and SCAN_EN pass through
two-flop synchronisers. All sequencer state moves on the falling edge of CLK, while the comparator
precharges.

The modes of the sequencer are listed below with their length in cycles.

============ ============= ================================================================
Mode         Cycles        Action
============ ============= ================================================================
PRESET       32            Reservoirs preset to vpre by its buffer, bias started
COARSE       up to 1024    One pump request per decision, lock on 4 reversals in 16 cycles;
                           without lock the preset is repeated
FIRST_FINE   128           Fine gear, first 64 cycles at one request per decision, then one
                           per 2 net decisions
MEASURE      200           Decisions summed into the window register, clamp open
CALIBRATE    200           Fine gear at one request per 8 net decisions, net count carried
                           over the measurement window, clamp closed
============ ============= ================================================================

A window's sum joins the count on the falling edge after its 200th decision, the first edge of
the next calibration window, and only if TEST_EN stayed high and SCAN_EN stayed low from the edge
that starts the window through the edge that adds it, as seen after the synchronisers. The count
therefore only holds whole windows, and it saturates at +/-(2^23 - 1).

The count is read MSB first over the scan chain with the timing below, counted from the first
falling edge of CLK after SCAN_EN rises.

=============================== ===============================================================
Event                           Edge
=============================== ===============================================================
SCAN_EN rises                   just after a falling edge
First shift                     third falling edge
SCAN_OUT sampled                rising edges 3 to 26, bit 23 first and bit 0 last
SCAN_IN sampled                 falling edges 3 to 26
SCAN_EN falls                   after the 24th falling edge with it high
=============================== ===============================================================

With SCAN_IN tied to SCAN_OUT, the 24 shifts leave the count unchanged.

5. Electrical Characteristics
=============================

The figures below were printed by one clean-clone run of ``.ci/run`` on 8 cores at commit
932a0c0. Each gives the least, nominal (tt) and greatest value over the three corners, and over
the mismatch samples where the row has them. The source column says what was simulated:
"extracted" rows ran the extracted comparator and pumps with the other blocks as schematics, and
"model" rows ran the behavioural model of section 6 from block simulations at the same corner and
sample.

=============================== ======= ======= ======= ====== ============== =========
Row                             Min     tt      Max     Unit   Limit          Source
=============================== ======= ======= ======= ====== ============== =========
Pre-offset at calibration start 20.96   21.84   22.91   mV     >= 20          extracted
Start-up settling               186     186     194     cycles <= 256         extracted
Offset after start-up, samples  0       0       145.7   uV     <= 300         extracted
Drift over 200 cycles, ff_hot           0.83            uV     <= 50          extracted
Count split at +/-1 mV          238     248     256     counts >= 100         extracted
Count sign errors               0       0       0       errors <= 0           extracted
Count change while disabled     0       0       0       counts <= 0           extracted
Analog power, tt                        80.9            uW     <= 110         extracted
Analog power, other corners     62.4            102.0   uW                    extracted
Comparator noise, .noise        359     413     488     uV rms <= 500         extracted
Resolution, 3 sigma, 2^20       1.96    2.26    2.98    uV     <= 5           model
Step resolution, two readings   1.92    2.25    4.89    uV     <= 5           model
Start-up offset with noise      257     257     429     uV     <= 300         model
Settling, model against core    0       0.54    1.61    %      <= 15          model
Preset error at release         0.45    0.48    1.91    mV     <= 10          extracted
Calibration gain A_cal          0.309   0.309   0.319          >= 0.2         extracted
Decision time at 10 uV          4.78    5.39    6.28    ns     <= 4           extracted
Second pulse after decision     1.48    1.89    2.71    ns     >= 1           extracted
Latch precharge level           1.01    1.40    1.77    V      >= 0.4         extracted
Mode shift, clamp to filters    0.04    1.82    1.82    uV     <= 50          extracted
Sampled-input shift             82.4    101.1   132.5   uV     <= 100         extracted
Coarse event at the input, D 0  396     475     479     uV     >= 150         extracted
Fine event at the input, D 0    16.9    24.8    27.3    uV     <= 40          extracted
Fine event at the input, held D 20.9    29.5    32.3    uV     <= 40          extracted
=============================== ======= ======= ======= ====== ============== =========

The tt column of the offset, resolution and preset rows is the nominal tt run, and their least
and greatest values come from the mismatch samples (four a corner for the start-up bench, three
for the model). The start-up offset with noise is the magnitude of the mean plus 3 sigma over
3210 seeded start-ups. Five rows are unmet and stand in signoff/pending: the decision time, the
sampled-input shift, the model's start-up offset with noise at seven of nine samples, the width
of the range of equally good thresholds at five of twelve samples (40 to 77 uV against 30 uV), and
the project's noise margin of 425 uV at ff_hot (488 uV, 489 to 503 uV at its samples). The power
row is judged at tt alone, and the other corners' figures are given for a supply budget. Over the
mismatch samples settling took 145 to 230 cycles at tt, 141 to 261 at ss_cold and 148 to 242 at
ff_hot.

The input stage was characterised at the four crossings of supply, temperature and process that
design note 9 lists (``signoff sim crossings/maziq.toml xmit``, run folder
build/signoff/crossings_xmit, schematic), with the figures below.

=================== ======= ======= ====== ==========
Row                 Min     Max     Unit   Limit
=================== ======= ======= ====== ==========
Input filter corner 1.10    1.64    MHz    1 to 4
Bypass resistance   2.37    3.49    ohm    <= 5
=================== ======= ======= ====== ==========

The start-up of the extracted core from the 20 mV pre-offset is shown below at each corner, from
the startup bench of the same CI run.

.. image:: startup_calibration.png

6. Behavioural Model
====================

maziq/model.py treats the comparator as a Gaussian CDF. Each cycle it decides one with probability
Phi((v_in + v_os + A_cal (vcp - vcn) + v_supply + v_s) / sigma), and each pump event moves a
reservoir a fixed share of its distance from the gear's source level, with its own up and down
moves. v_s is the systematic shift of the sampled inputs, one value while clamped and another while
connected, so calibration nulls the first and the mode shift stays in the offset. The held
correction leaks between events. Supply noise of 10 mV rms enters through the comparator's k_ps and
through the input path's response to VDD with 100 pF on VDDD. The sequencer is the register model
maziq/sequencer.py, which the cocotb bench checks against the RTL on every edge. Every parameter
comes from block simulations at the corner and sample (``model`` bench): A_cal at the held
correction, both gears' steps at vpre and vpre +/- D/2, the leakage over a 200-cycle hold from raw
vectors, and the sampled-input shifts of the modeshift deck. The figures of the nominal runs of the
same CI run are listed below.

============================== ======= ======= ======= ======
Figure                         tt      ss_cold ff_hot  Unit
============================== ======= ======= ======= ======
Comparator noise sigma         413     359     488     uV rms
Supply through k_ps            4.5     53.7    10.1    uV rms
Supply through the input path  70.5    54.7    87.4    uV rms
Total noise sigma_t            419     368     496     uV rms
Gain over 2^20 cycles          1995    2232    1687    counts/uV
Count sigma over 2^20 cycles   1504    1456    1602    counts
Resolution, 3 sigma            2.26    1.96    2.85    uV
Resolution, stationary         2.27    2.02    2.66    uV
Step resolution, 3 sigma       2.25    1.92    3.45    uV
Start-up offset, mean          -78     -107    -94     uV
Start-up offset, sigma         59.7    55.7    68.2    uV
Drift over 200 cycles, input   -0.04   -0.03   -0.04   uV
Settling, mean                 184     193     183     cycles
============================== ======= ======= ======= ======

The ``agreement`` bench ran the extracted core's start-up and the model's from the same pre-offset
and noise sequence, with the inputs clamped during calibration. They settled in 186 and 185 cycles at tt, 194 and 194 at ss_cold and 186 and 183 at ff_hot, and the coarse parts alone agreed within 1.75, 0 and 5.26 %.

The curves below come from the model at tt with the parameters of the same CI run (``make plots``,
benches/plots.py). The count against the sense drop is shown with the whole bench's 128-cycle
counts at +/-1 mV, then the gain and the resolution against the comparator's noise, and the
resolution against the number of measured cycles.

.. image:: count_vs_input.png

.. image:: gain_vs_noise.png

.. image:: resolution_vs_cycles.png

The whole bench was also run at tt with 10 mV rms on VDD (``make supply-run``, design note 10.7),
at commit 7044804, before the preset buffer and the pump of this release. Its split at +/-1 mV was
248, and the model predicted 250.6 for the same case.

The fine gear's settings were chosen from the model's own sweeps (``make sweeps``, from the
parameters that the model bench printed at each corner in the clean-clone CI run at ba76b00,
held in tests/cases). The decimation stays at M = 8 and the net count of the fine loop is now
carried over each measurement window, where it was cleared before and lost up to M - 1 calibration
decisions a window. The stationary resolution at M = 8 then lies within 3 % of the floor that
alternating windows of equal length set (2.16, 1.93 and 2.55 uV at tt, ss_cold and ff_hot with
that run's noise), and M = 16 gained less than 2.5 % while its start-ups faded more slowly. The
first fine window keeps 128 cycles, now 64 at one request per decision and 64 at one request per 2
net decisions, which brought the model's start-up offset from 326, 322 and 380 uV to 257, 274 and
300 uV on the same parameters. The specification fixes 200-cycle windows, and the sweep of the
input filter's corner from 0.5 to 6 MHz moved the resolution by less than 7 %, so the corner stays
at 1.37 MHz. The sweeps are in doc/sweep_model_decimation, _first_window, _window, _filter and
_noise (CSV and PNG), and design notes 10.13 to 10.16 give the tables.

.. image:: sweep_model_noise.png

The model's command line (``python -m maziq.model``) runs the thesis's own setting (A Behavioral
Model of a Built-in Current Sensor for IDDQ Testing, Sections 7.1 and 7.7). Table I reads its gain
from a line through the count against the input, which the Gaussian CDF bends at the base case's
500 uV of noise, so the gain falls by only 5.05 times for 7 times the noise. The model fits the same
line through 21 inputs from -1 to +1 mV. Its figures beside Table I's are listed below (``make
sweeps``, doc/thesis_table_i.csv, 1M cycles, seed 1, model). Gain is in counts per uV per 1M
measured cycles and the calibration sigma in uV.

================== ====== ====== ======== ========== ========== ======= =======
Case               Gain   Table  Error    Offset     Table      Sigma   Table
================== ====== ====== ======== ========== ========== ======= =======
Basic model        1071   1050   +2.0 %   -141906    -141094    137     109
84 uV pump         1100   1076   +2.2 %   -404       352        161     128
47 uV pump         1112   1088   +2.2 %   -52        866        115     80.1
1 uV pump          1047   1060   -1.3 %   35632      -92        16.3    3.19
Offset 12 mV       1070   1050   +1.9 %   -142388    -141110    137     108
Offset 0           1070   1018   +5.1 %   -144914    -138890    137     109
100MC-100CC        1071   1050   +2.0 %   -141752    -138214    130     94.5
500MC-500CC        1071   1052   +1.8 %   -145058    -140604    142     110
100MC-200CC        1070   1400   -23.6 %  -94824     -91320     137     98.3
200MC-100CC        1070   1431   -25.2 %  -189510    -186003    131     118
Noise 1.5 x        837    826    +1.3 %   -143782    -142010    162     110
Noise 2 x          671    664    +1.0 %   -143502    -139786    183     123
Noise 3 x          472    468    +0.8 %   -142526    -140854    212     144
Noise 4 x          362    360    +0.5 %   -142240    -140708    234     183
Noise 5 x          292    290    +0.9 %   -142410    -140450    250     194
Noise 6 x          245    242    +1.4 %   -142572    -140800    263     220
Noise 7 x          211    208    +1.6 %   -142406    -141432    273     236
Best combination   1126   1208   -6.8 %   2918       2569       3.98    3.64
================== ====== ====== ======== ========== ========== ======= =======

Every gain but two lies within 6.8 % of Table I's, and every output offset of unequal steps within
4.3 %. The two cases with unequal windows, the equal-step offsets, the 1 uV pump and the
calibration sigma differ for the reasons that design note 10.17 gives case by case.

.. image:: sweep_noise.png

7. Mismatch
===========

The start-up and noise benches were run at thirty mismatch samples at each locked corner, with the
fixed seeds of sign-off (``make montecarlo``, montecarlo/maziq.toml, run folder
build/signoff/maziq_montecarlo, 8 cores, extracted comparator and pumps). The run was made at
commit a875652 on a comparator with a 20 uA preamplifier (design note 3.5), which was not kept
because this run showed three ss_cold samples whose coarse gear never locked (design note 3.8).
The run was stopped after its start-up and noise benches and 19 of its 90 model runs, so its model
rows are not given. Samples 1 to 4 are the samples that CI runs. The thirty-sample run of the kept
comparator, the drawing that the figures of sections 5 and 6 come from, has not been made. The
statistics of each figure are listed below (montecarlo/summary.py, doc/montecarlo.csv). A sample
whose start-up did not lock prints no offset and no threshold span, and it is counted outside the
limit.

===================  =======  ======  ======  =======  ==============  ============
Row                  Corner   Limit   Mean    Sigma    Worst (sample)  Within limit
===================  =======  ======  ======  =======  ==============  ============
offset (uV)          tt       <= 300  6.703   9.121    25.32 (9)       30 of 30
offset (uV)          ss_cold  <= 300  52.11   34.37    154.5 (4)       27 of 30
offset (uV)          ff_hot   <= 300  14.47   14.46    45.17 (17)      30 of 30
settle (cycles)      tt       <= 256  199.2   25.75    272 (25)        29 of 30
settle (cycles)      ss_cold  <= 256  299.5   273.5    1100 (2)        25 of 30
settle (cycles)      ff_hot   <= 256  198.9   23.52    260 (25)        29 of 30
preset_settled (mV)  tt       <= 10   0.4798  0.01552  0.5039 (17)     30 of 30
preset_settled (mV)  ss_cold  <= 10   1.63    0.3104   2.268 (26)      30 of 30
preset_settled (mV)  ff_hot   <= 10   0.4874  0.02533  0.5292 (28)     30 of 30
offset_span (uV)     tt       <= 30   18.62   16.06    88.94 (21)      25 of 30
offset_span (uV)     ss_cold  <= 30   15.02   9.996    55.75 (1)       24 of 30
offset_span (uV)     ff_hot   <= 30   21.98   12.91    45.89 (19)      23 of 30
noise (uV)           tt       <= 500  319.2   8.364    336.7 (20)      30 of 30
noise (uV)           ss_cold  <= 500  288.4   10.65    311.6 (20)      30 of 30
noise (uV)           ff_hot   <= 500  378.2   5.137    386.6 (13)      30 of 30
noise_margin (uV)    tt       <= 425  319.2   8.364    336.7 (20)      30 of 30
noise_margin (uV)    ss_cold  <= 425  288.4   10.65    311.6 (20)      30 of 30
noise_margin (uV)    ff_hot   <= 425  378.2   5.137    386.6 (13)      30 of 30
===================  =======  ======  ======  =======  ==============  ============

Every sample outside a limit is listed below with the figures of the same sample.

- settle 272 at tt sample 25: offset 0, settle 272, preset_settled 0.4881, offset_span 37.17, noise 313, noise_margin 313
- settle 1100 at ss_cold sample 2: offset n/a, settle 1100, preset_settled 1.959, offset_span n/a, noise 290.8, noise_margin 290.8
- settle 301 at ss_cold sample 13: offset 60.98, settle 301, preset_settled 1.595, offset_span 12.35, noise 306.3, noise_margin 306.3
- settle 1100 at ss_cold sample 15: offset n/a, settle 1100, preset_settled 1.924, offset_span n/a, noise 268.7, noise_margin 268.7
- settle 1100 at ss_cold sample 25: offset n/a, settle 1100, preset_settled 1.479, offset_span n/a, noise 281.2, noise_margin 281.2
- settle 316 at ss_cold sample 27: offset 23.31, settle 316, preset_settled 1.682, offset_span 11.68, noise 294.2, noise_margin 294.2
- settle 260 at ff_hot sample 25: offset 0, settle 260, preset_settled 0.5046, offset_span 44.45, noise 374.4, noise_margin 374.4
- offset_span 38.16 at tt sample 2: offset 12.73, settle 246, preset_settled 0.4528, offset_span 38.16, noise 321.2, noise_margin 321.2
- offset_span 39.71 at tt sample 19: offset 13.25, settle 189, preset_settled 0.4828, offset_span 39.71, noise 334.2, noise_margin 334.2
- offset_span 39.98 at tt sample 20: offset 0, settle 160, preset_settled 0.4914, offset_span 39.98, noise 336.7, noise_margin 336.7
- offset_span 88.94 at tt sample 21: offset 0, settle 183, preset_settled 0.48, offset_span 88.94, noise 320.2, noise_margin 320.2
- offset_span 37.17 at tt sample 25: offset 0, settle 272, preset_settled 0.4881, offset_span 37.17, noise 313, noise_margin 313
- offset_span 55.75 at ss_cold sample 1: offset 22.33, settle 220, preset_settled 1.776, offset_span 55.75, noise 280.6, noise_margin 280.6
- offset_span 33.21 at ss_cold sample 5: offset 65.26, settle 240, preset_settled 1.325, offset_span 33.21, noise 271.9, noise_margin 271.9
- offset_span 33.71 at ss_cold sample 12: offset 0, settle 181, preset_settled 1.121, offset_span 33.71, noise 283.9, noise_margin 283.9
- offset_span 45.02 at ff_hot sample 1: offset 29.99, settle 203, preset_settled 0.4805, offset_span 45.02, noise 378, noise_margin 378
- offset_span 45.64 at ff_hot sample 2: offset 15.22, settle 250, preset_settled 0.4489, offset_span 45.64, noise 384.1, noise_margin 384.1
- offset_span 45.18 at ff_hot sample 4: offset 45.02, settle 209, preset_settled 0.521, offset_span 45.18, noise 377.9, noise_margin 377.9
- offset_span 43.65 at ff_hot sample 15: offset 14.56, settle 240, preset_settled 0.4682, offset_span 43.65, noise 367.3, noise_margin 367.3
- offset_span 45.89 at ff_hot sample 19: offset 15.31, settle 188, preset_settled 0.4777, offset_span 45.89, noise 386.2, noise_margin 386.2
- offset_span 45.03 at ff_hot sample 21: offset 30, settle 183, preset_settled 0.4828, offset_span 45.03, noise 378.1, noise_margin 378.1
- offset_span 44.45 at ff_hot sample 25: offset 0, settle 260, preset_settled 0.5046, offset_span 44.45, noise 374.4, noise_margin 374.4

The histogram below shows the signed start-up offset of the samples that locked.

.. image:: montecarlo_offset.png

8. Sequencer
============

The sequencer is checked by a self-checking cocotb bench against the register model, which also
steps TEST_EN and SCAN_EN through every cycle of a window, and by a reset test in Icarus that
fails on any unknown output. The kit's stock OpenROAD flow places and routes it on sky130hd at
40 MHz with slow and fast corners and a 5 % derate. The figures of the same CI run are listed
below.

======================================= ======== ======= ==========
Figure                                  Value    Unit    Limit
======================================= ======== ======= ==========
Failures of the cocotb bench            0        count   0
Unknown outputs after reset             0        count   0
Worst setup slack, slow and fast        0.249    ns      >= 0
Worst hold slack, slow and fast         0.093    ns      >= 0
Routing violations                      0        count   0
======================================= ======== ======= ==========

The picture below is the routed block of the same CI run, drawn from its GDS by
flow/routed_image.py (li1 and met1 to met5).

.. image:: seq_routed.png

9. Layout
=========

The comparator (26.0 x 43.4 um) and the pump (35.6 x 74.0 um) are drawn by layout/maziq_layout.py,
with a common-centroid input pair whose inputs run as a pair under a grounded plate. The pictures below show the drawn layouts, not extractions.

.. image:: layout_comp.png

.. image:: layout_pump.png

The core cell places the comparator between the two pumps, the left one mirrored, and measures
98.5 x 74.0 um.

.. image:: layout_core.png

10. Open Rows
=============

The rows below are not met and stand in signoff/pending with their reasons.

=========================== =================================================================
Row                         State
=========================== =================================================================
Decision time, 4 ns         5.39 ns at tt, 6.28 ns at ff_hot on the extracted comparator after
                            nine recorded attempts; every decision ends within the high
                            phase, and the second pump pulse follows it
Start-up offset with noise  264 to 429 uV in the model at seven of nine samples after four
                            recorded attempts; the bias of unequal fine events at the held
                            correction
Sampled-input shift         101 uV at tt and 132 uV at ss_cold against 100 uV after one
                            recorded attempt; the latch kick of one-sided decisions
Threshold span              40 to 77 uV at five of twelve mismatch samples against 30 uV,
                            where a few fitted decisions fell on the wrong side
Noise margin, 425 uV        488 uV at ff_hot, 489 to 503 uV at its samples, after one
                            recorded attempt that cut the calibration reach
=========================== =================================================================

The stretch row of the resolution (2 uV) is printed and gates nothing. The model gave 2.26 uV at
tt, 1.96 uV at ss_cold and 2.85 uV at ff_hot there. Design note 10.13 shows that alternating
windows of equal length cannot do better than about sqrt(2) times the count's own spread, so the
row needs a comparator noise below about 360 uV. Read from decisions in transient with seeded
device noise (design note 3.7, make noise-transient, commit 09a9bec, on the 20 uA comparator that
was not kept), the input-referred noise was 438 uV rms against its .noise estimate of 316 uV, and
the excess came from the latch's own devices while it is released from precharge. The noise rows
and the model judge the .noise estimate, so their margins do not cover that factor.
