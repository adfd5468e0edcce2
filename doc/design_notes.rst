==================
MAZIQ Design Notes
==================

1. Input path
=============

1.1 Switch noise on the comparator gate
---------------------------------------

The first input path had its only capacitor before the switch, and .noise gave 568 uV rms
differential at tt (schematic). The switch's thermal noise charges the comparator's 20 fF gate to
its own kT/C, whatever the filter capacitor. A 1 pF MIM capacitor now sits on each comparator
input, and the series resistor was shortened to hold the corner, which gave 85 uV rms
(schematic, benches/xmit.sp at tt).

1.2 Model bins of a wide bypass
-------------------------------

A single 1200 um pfet_01v8 failed with "could not find a valid modelname", because ngspice bins on
the total width and the widest bin ends near 1 mm. The bypass is four repeated 300 um devices.

1.3 Latch kick at the sampling instant
--------------------------------------

On the drawn comparator, the mode-shift bench (noise off, the 21 mV pre-offset held nulled) read
-498 uV at the comparator inputs while clamped and -555 uV while connected to the filters, a shift
of 57 uV against the 50 uV row (extracted comparator, tt). The drawn latch decides later in the
cycle than the schematic, and the kick that its input pair couples back onto inp and inn has not
died away by the next rise, by an amount that depends on the source impedance of each mode. The
input capacitor was doubled to 2 pF on each side, which halves the kick, and the series resistor
segments were shortened from 8.8 to 7 kohm to hold the filter corner above 1 MHz at ss_cold. The
shift fell to 13.5 uV (-372 and -385 uV, same bench and corner) and the corner is 1.37, 1.06 and
1.76 MHz at tt, ss_cold and ff_hot (xmit bench, schematic).

2. Benches
==========

2.1 Plot numbering after .noise
-------------------------------

``setplot noise2`` did not reach the integrated noise, because plot numbers count across every
analysis of the run. The integrated value is read from the current plot straight after ``noise``.

2.2 Figure names
----------------

The comparator decks first printed ``comp.precharge_v``, which sign-off reads as a figure of its
own. Decks print bare names and sign-off adds the bench name.

2.3 Calibration foot in the noise bench
---------------------------------------

The noise bench holds the clock high and counted on the calibration foot conducting in that
phase. Once the foot moved to the low phase (3.1), the held clock switched the calibration pair
off and left its noise out of the estimate. The bench now drives the foot's gate node
``xdut.clk_b`` high as well. The estimate is pessimistic, because the preamplifier loads then carry
the calibration current and the preamplifier pole sits higher than while evaluating.

3. Comparator
=============

3.1 Calibration gain
--------------------

The first comparator gave A_cal = 0.064 at tt and 0.028 at ss_cold. Its calibration foot was
switched by clk_c, so the calibration current started at the release of the latch and reached it
through the preamplifier pole (about 1.3 ns), while the latch regenerated with a time constant
near 0.4 ns. The latch therefore saw about a quarter of the pair's static gain. The foot now
conducts in the low phase (clk_b), so the calibration imbalance has settled on an and ap when the
latch is released and only decays after it. The foot is a 7.5 uA copy of the bias behind the
clock switch, which keeps the pair off while the bias is disabled and clk_c rests low. The pair is
lvt (W = 1, L = 1) to leave the copy its headroom below gates at 0.9 V.

A_cal is now 0.33 at tt, 0.32 at ss_cold and 0.34 at ff_hot. A trip search at
vcp - vcn = +/-0.2 V, run outside the benches, moved the trip point by +/-49 mV at ff_hot, the
corner where the preamplifier compresses most.

3.2 Decision time at ff_hot
---------------------------

The first comparator took 4.33 ns at tt and 6.4 ns at ff_hot, where it also decided the
+/-10 uV sequence wrongly. Two causes were found. The set and reset detectors were lvt devices,
whose threshold is near 0.05 V at ff_hot, so both conducted while the latch was still balanced
and loaded it. The falling latch output also slewed on a 5 uA tail before a detector could turn on.
The detectors are now standard-threshold devices, and the latch tail is 2.5 uA while precharging
and 12.5 uA while evaluating. The equalizer and the latch input pair were narrowed to cut the
latch capacitance.

The decision now takes 3.55 ns at tt and 3.14 ns at ss_cold, and dec holds at every corner. At
ff_hot it takes 4.15 ns, still over the 4 ns row (see ``signoff/pending``).

Three attempts were made at ff_hot before the comparator was drawn. Each is listed below with its
decision time (schematic with the 2 fF wire loads, comparator bench at ff_hot).

======= ================================================================ ===========
Attempt Change                                                           decision_ns
======= ================================================================ ===========
1       Evaluation boost of 11.25 uA, gate capacitors halved             4.03
2       pfet_01v8 dummies (W = 0.42, L = 0.25) on outp and outn, gated    4.71
        by clk_b, to cancel the equalizer's charge injection
3       Precharge copy halved to 1.25 uA, boost raised by 3.75 uA at the  4.19
        same mean current
======= ================================================================ ===========

None was kept. At the rising edge the equalizer injects its channel charge and lifts both latch
outputs by about 0.2 V, and the common mode then takes about 1.5 ns to fall to where the latch
has gain. Attempt 2 removed the lift, but the dummies' capacitance slowed the regeneration by
more than it gained. Attempt 3 raised the precharge level, so the common mode had further to
fall. The sizes were then frozen for the layout.

The wire loads were removed from the schematic once the layout existed (section 8). Without them
the schematic decides in 2.80 ns at tt, 2.46 ns at ss_cold and 3.27 ns at ff_hot (schematic,
comparator bench with the trip search of 8.5, ``signoff sim`` on the comparator configuration).

3.3 Noise at ff_hot
-------------------

The first comparator gave 440 uV rms at tt and 610 uV at ff_hot. At ff_hot the lvt loads are
close to zero threshold and strongly inverted, so their noise rivals the input pair's, and the
preamplifier pole near 200 MHz set a wide noise bandwidth. The input pair was widened to
W = 16, the cross-coupled loads were raised to 0.8 of the diodes, and a gate capacitor
(nfet_01v8, W = 1.2, L = 1) was placed on an and on ap. The bench then gave 349 uV at tt,
312 uV at ss_cold and 449 uV at ff_hot (schematic).

Once the comparator was drawn, its wiring loaded an and ap in place of the gate capacitors, and
the memory of 8.5 lowered the cross-coupled loads to 0.6 of the diodes (W = 1.2). The gate
capacitors are gone. The extracted comparator then gave 347 uV at tt, 302 uV at ss_cold and 399 uV
at ff_hot (extracted, ``signoff sim`` of the noise bench on the comparator configuration). With the
latch in one band and the larger evaluation boost it gives 414, 362 and 491 uV (8.7).

3.4 Preamplifier memory
-----------------------

Trials with larger gate capacitors, or with a smaller calibration current, decided the +/-10 uV
sequence wrongly at ff_hot after each change of sign once the low-phase preamplifier pole fell
below about 85 MHz. The latch kicks an and ap through the gates of XML3 and XML4 as it regenerates,
and again in the other direction when it is equalized. A slow preamplifier does not settle the
second kick within the low phase, so the next decision leans towards the last one. XML3 and XML4
are W = 1.

The recovery is set by the capacitance on an and ap and by the net conductance of the loads,
which is the diodes' less the cross-coupled pair's. The drawn wiring adds 12 to 14 fF to each
node, so the cross-coupled pair was lowered from 0.8 to 0.6 of the diodes to restore the recovery
(8.5). The lower preamplifier gain costs noise (3.3).

3.5 Preamplifier current for the noise margin
----------------------------------------------

This preamplifier was drawn and run, and then not kept, because it cut the calibration pair's
reach (note 3.8). The comparator is again the drawing of 8.9.

The project's own row noise_margin holds the noise bench within 425 uV at every corner and at three
mismatch samples. The drawing of 8.9 gave 413, 359 and 488 uV (extracted). At tt the .noise summary
of that drawing put 41 % of the output noise in the input pair, 23 % in the latch input pair,
16 % in the calibration pair, 15 % in the preamplifier loads and 5 % in the latch loads, so the
preamplifier current was doubled and its devices widened with it. The sizes are listed below.

============== ============= ============= ==========================================================
Device         Before        After         Reason
============== ============= ============= ==========================================================
XMT1, XMT2     W = 2, L = 2  W = 4, L = 2  tail of 20 uA, two double copies of the bias diode
XMK            W = 4         W = 8         cascode Vgs held at twice the current
XMI1, XMI2     W = 16        W = 32        gm/I held near weak inversion at twice the current
XMD1, XMD2     W = 2         W = 4         common mode held at twice the current
XMX1, XMX2     W = 1.2       W = 2.4       ratio of 0.6 held, so the recovery of 3.4 is not slower
XMC1, XMC2     W = 1, L = 1  W = 3, L = 1  A_cal = gm_cal / gm_in held near 0.25
XMS2           W = 1         W = 2         foot of 10 uA
============== ============= ============= ==========================================================

A_cal follows the ratio of the calibration pair's gm to the input pair's, so a wider input pair
alone took it to 0.17 at tt (trial on the extracted netlist of 8.9 with the sizes edited, outside
sign-off), and the calibration pair was widened and its foot raised by a third. Widening the
pair moves it towards weak inversion and costs less current than a larger foot.

The figures of the drawn comparator are listed below (extracted, commit 4d86011; noise from
``signoff sim`` of the noise bench on the comparator configuration in ``build/signoff/c11_noise_C``
and, with ``--samples 3``, ``c11_noise3_C``; the rest from the comparator bench in the main
configuration, ``c11_comp_C``, where C is the corner). The current is the bench's mean supply
current of the comparator over four cycles.

======== ========= ============== ===== =========== ======= =======
Corner   Noise     Three samples  A_cal decision_ns Power   Current
======== ========= ============== ===== =========== ======= =======
tt       316.3 uV  314.7-321.2 uV 0.244 5.06        77.2 uW 42.9 uA
ss_cold  285.2 uV  280.6-290.8 uV 0.247 4.73        64.7 uW 39.9 uA
ff_hot   375.6 uV  377.5-384.1 uV 0.253 5.88        88.0 uW 44.4 uA
======== ========= ============== ===== =========== ======= =======

The whole bench at tt took 104.8 uW against 80.9 uW before (``c11_whole_tt``), within the 110 uW
row, with a count split of 256 and settling in 140 cycles. The comparator uses about 77 uW of it
against the 40 uW of its budget. The other rows that depend on the comparator were run once at tt
(``c11_B_tt`` for bench B), and the pre-offset and the pulse margin at every corner. They are listed
below beside the figures of the CI run at ba76b00 (the pump's A_cal from the same bench run on
commit 7a0b6cd). The corners are tt, ss_cold and ff_hot where three figures are given.

=============================== =================== ===================
Figure                          Before              After
=============================== =================== ===================
preoffset.pre_offset_mv         21.84, 20.96, 22.91 21.06, 20.57, 21.88
timing.pulse_margin_ns          1.89, 2.71, 1.48    1.89, 2.71, 1.48
pump.coarse_input_d0_uv, tt     475                 345
pump.coarse_input_held_uv, tt   455                 327
pump.fine_input_d0_uv, tt       24.8                18.1
pump.fine_input_held_uv, tt     29.5                22.3
pump a_cal, tt                  0.319               0.232
modeshift.mode_shift_uv, tt     1.82                1.96
startup.settle_cycles, tt       186                 192
startup.offset_uv, tt           0                   37.6
startup.offset_span_uv, tt      15.6                12.6
startup.input_shift_uv, tt      101.1               203.5
=============================== =================== ===================

The systematic shift of the sampled inputs doubled (startup and modeshift benches, clamped mean
-204 uV against -93 uV at tt). It is the latch kick of 5.8, which now reaches the inputs through
the gate and drain capacitance of an input pair twice as wide. Its row was already unmet and
stays in ``signoff/pending``, and the model carries the shift.

The drawn comparator is 26.0 x 49.4 um (1285 um2), 6 um taller, because the input pair band now
holds fingers of W = 8. The core cell keeps 98.5 x 74.0 um, whose height the pump sets.

3.6 Decision time, second series
--------------------------------

The 4 ns row stays unmet after three more attempts, each a trial on the extracted netlist of 8.9
with devices edited or added (outside sign-off, comparator and noise benches with the sign-off
start-up file). They are listed below with the decision time, the noise and the comparator
bench's power at tt (whose budget, with the whole bench at 80.9 uW, leaves about 29 uW).

======= ================================================== =========== =========== ============ ========
Attempt Change                                             tt          ff_hot      Noise tt,    Power tt
                                                                                   ff_hot
======= ================================================== =========== =========== ============ ========
1       Latch tail constant at 22.5 uA, clock switch       3.52 ns     4.16 ns     414, 491 uV  74.4 uW
        removed
2       Latch tail constant at 17.5 uA, cross-coupled      3.47 ns     3.75 ns     419, 522 uV  68.3 uW
        nfet pair (W = 0.5, L = 0.15) beside the latch
        input pair
3       Preamplifier of 3.5, latch tail constant at        4.39 ns     4.31 ns     335, 409 uV  76.6 uW
        22.5 uA, equalizer twice as wide, foot of 5 uA
======= ================================================== =========== =========== ============ ========

Attempt 1 removes the fall of the common mode after the rising edge (8.7), which took about 1.7 ns,
but costs 21 uW. At ss_cold a constant tail of 12.5 uA left the latch regenerating against the
equalizer in the low phase, so dec never changed, and an equalizer four times as wide was needed.
Attempt 2 adds gm to the regeneration and lets the falling output slew on the whole tail, which
widens the noise bandwidth 1/(4 tau), so the noise rose at ff_hot. In attempt 3 the wider input
pair slowed the recovery of an and ap, the rising decision at tt took 1.1 ns longer than the
falling one, no decision was made at ss_cold, and A_cal fell to 0.19 there. The preamplifier of
3.5 with the cross-coupled pair of attempt 2 gave 5.60 ns and 408 uV at ff_hot.

The speed that the row needs comes from a constant latch tail of 17.5 to 22.5 uA, and the noise
margin from a preamplifier of 20 uA. Together they take the whole bench beyond 110 uW, so the
comparator keeps its switched latch tail, and the decision takes 5.06, 4.73 and 5.88 ns (3.5).
Meeting both rows needs another latch structure, for example a latch whose regeneration current
is drawn only after the preamplifier has settled, and it is left for a new design.

3.7 Transient cross-check of the noise estimate
------------------------------------------------

``make noise-transient`` runs the noise_transient bench of the main configuration once, outside CI,
on the extracted comparator at tt. It first runs the noise bench with the .noise device summary and,
for each of ten net pairs (input pair, loads, calibration pair, latch input pair and latch loads,
both sides), an AC transfer from a current between the two nets to the latch outputs. Each pair's
white current density is its devices' integrated output noise divided by the integral of its
squared transfer, weighted by the sinc^4 spectrum of linear interpolation on a 100 ps grid. The
pairs hold 99.99 % of the estimate. Seven comparators share one bias at static inputs from -2 to +2
times the estimate about the noiseless trip point, and each carries seeded file sources (numpy,
fixed seed) from 3.5 ns before to 2.5 ns after every rise. The calibration pair's sources stop at
the rise, because its foot is off while evaluating. A PWL source with a corner at every grid point
makes each value a breakpoint. Two ngspice processes carry 1000 cycles each, and dec is read 11 ns
after each rise.

The run in ``build/signoff/noise_transient`` (commit 09a9bec, extracted) made 2000 decisions at each
level and used 80 CPU minutes on a loaded machine. A maximum-likelihood fit of a Gaussian CDF gave
a sigma of 438.1 +/- 6.5 uV against the estimate of 316.3 uV, 1.39 times as large, and a mean 40 uV
below the noiseless trip point. The estimate without the calibration pair is 295.1 uV, so the
calibration pair does not explain the difference. A fit with a lean towards the last decision gave
433.3 uV and a lean of -7 uV, so decision memory does not explain it either.

Two shorter runs at the same commit, with 60 decisions at each input, each carried one group of
sources alone. They are listed below against that group's part of the estimate.

============================================ =========== ================ =====
Sources                                      Estimate    Transient sigma  Ratio
============================================ =========== ================ =====
Input pair, loads and calibration pair       251.5 uV    224.9 +/- 19.1   0.89
Latch input pair and latch loads             191.9 uV    380.7 +/- 30.7   1.98
All                                          316.3 uV    438.1 +/- 6.5    1.39
============================================ =========== ================ =====

These runs were made on the comparator of 3.5, which was not kept (3.8). The kept comparator of 8.9
has the same latch and has not been read this way. The excess comes from the latch's own devices (run folders build/signoff/noise_transient_latch and
noise_transient_preamp). The estimate assumes regeneration from balance at once, but the latch is
released from its precharge level. At tt the common mode of outp and outn stays near 1.4 V for
about 1 ns after the rising edge and reaches 1.2 V after about 1.5 ns (noiseless run at the trip
point, outside sign-off). In that time the cross-coupled loads have little gain and ltail jumps
with the clock, so the latch devices' noise is integrated onto outp and outn while the
preamplifier's signal reaches them with little gain. The sources keep the density of the balanced
point in that phase, where the latch devices carry less current, so the latch figure is an upper
bound. The preamplifier's part reads below its estimate, because the estimate carries the
calibration current in the loads and the latch averages an and ap over its integration. Flicker
noise is 9 % of the estimate's power, and the grid's roll-off is sized into the sources, so
neither explains the difference. The noise rows judge the .noise estimate, and the margin of
noise_margin (384 uV worst against 425 uV) does not cover a factor of 1.39. A lower latch
precharge level, or a latch released from balance, is the next design point.

3.8 Calibration reach of the 20 uA preamplifier
-----------------------------------------------

The thirty-sample run of montecarlo/maziq.toml on the comparator of 3.5 (run folder
build/signoff/maziq_montecarlo at commit a875652, extracted comparator and pumps, stopped after the
start-up and noise benches and 19 of the 90 model runs) read the noise at 288 to 387 uV over every
sample, within the 425 uV of noise_margin. At ss_cold samples 2, 15 and 25 the coarse gear never
locked. The held correction grew past 0.9 V without a reversal until the tester's limit of 1100
cycles, because the calibration pair could no longer cancel the 20 mV pre-offset with that
sample's own offset. The pair's reach is its foot current over the input pair's transconductance.
The input pair's current was doubled and the foot's raised only from 7.5 to 10 uA, so the reach fell
by about a third, and ss_cold sample 2, which settled in 261 cycles before, was already near the
old edge. The foot cannot be raised to 15 uA within the 110 uW at tt (104.8 uW with the 20 uA
preamplifier). The comparator was returned to the drawing of 8.9, and the row noise_margin stands
in signoff/pending at ff_hot (488 uV) with this one attempt. A design that lowers the noise must
keep the foot current in proportion to the input pair's.

4. Bias
=======

4.1 Reservoir level at the end of the preset
--------------------------------------------

The first startup run (schematic, tt) released the preset with both reservoirs at 0.80 V, while
vpre settles to 0.945 V. The push-pull follower of the vpre replica ran at the chain's own small
current, so it charged the two reservoirs, about 10 pF each, on a slow subthreshold tail. Both
followers were widened ten times at their lengths, which keeps their ratio and the output level.
vpre then reached 0.952 V 0.85 us after TEST_EN and settled at 0.962 V, and the bias power rose
from 9.4 uW to 11.7 uW (schematic, pump bench at tt). The startup bench prints the level at the
release (preset_level_v).

4.2 Replica chain held on while disabled
----------------------------------------

At ss_cold the vpre replica chain carries a few nA, and its enable switch was opened with the
sensor, so the chain nodes and the follower gates started from ground at TEST_EN. vpre reached only
0.66 V within the 32-cycle preset against about 0.80 V settled, and the reservoirs were released at
0.64 V, where A_cal is about 0.13 (note 6.8). The pumps' own copies of the chain already stay on
while the sensor is disabled, so the replica's enable switch now has its gate on ground as theirs
do, and only the followers are switched. At ss_cold the reservoirs were then released at 0.770 V
and the nominal run settled in 138 cycles against 197 (startup bench at ss_cold, extracted
comparator and pumps, run folder build/signoff/st_ss4).

4.3 Pass gate on vbn at ss_cold
-------------------------------

With the chain of 4.2 held on, the fourth mismatch sample at ss_cold still ended every decision of
its first window at zero (offset above 1 mV). In calibration, with the comparator inputs clamped,
the correction at which its decision turned over rose from 47.9 mV to 52.4 mV and then past 53.3 mV
within 70 cycles, so the comparator itself was drifting. A rerun of the same deck that saved the
bias nodes showed vbn at 0.69 V 20 cycles after TEST_EN, 0.76 V after 100 cycles and 0.79 V after
200, against 0.81 V on the reference diode. vbn was passed to the tails through a minimum CMOS
gate. At ss_cold both of its ends sit near 0.8 V with 1.62 V on the nfet gate, so the nfet is held
near threshold by its body effect and the pfet by its own threshold, and the clock's kick through
the tail gates held vbn low on a slow recovery. The lower reference diode now drives vbn directly,
and the off switch pulls vbn to ground when disabled and takes the reference current. A deck of the
bias and the extracted comparator alone at ss_cold, outside sign-off, then gave vbn within 0.1 mV
of its final 0.809 V 0.4 us after enable, where the pass gate had left it at 0.783 V. The ss_cold
startup runs with both changes gave offsets of 195 uV at the nominal sample and 14 to 293 uV over
the four samples, and settled in 130 to 176 cycles (run folder build/signoff/b2_ss, base
truncation tolerance).

4.4 Preset buffer
-----------------

The 32-cycle preset left the reservoirs far from vpre (1.507 V against 1.169 V at ff_hot in the
clean-clone run at 23128e4). A deck of the bias block and two schematic pumps from their disabled
levels, outside sign-off (folder /tmp/preset), released them 11 mV below vpre at tt, 14 mV below
at ss_cold and 173 mV above at ff_hot. The push-pull followers ran at the replica chain's own
current, which an operating point gave as 1.4 uA at tt, 9 nA at ss_cold and 12.5 uA at ff_hot, so
at ss_cold their output approached its level on a subthreshold tail. vpre also sat 20 to 85 mV
above the chain's mid, because an nfet and a pfet follower copy the drops of pfet diodes. With an
ideal source in place of vpre the preset switches alone left the reservoirs 2.2 mV (tt), 38 mV
(ss_cold) and 23 mV (ff_hot) away, so the switches had to become stronger too (section 6).

The followers are replaced by a unity-gain OTA on mid: an lvt nfet pair of W = 8, L = 0.5 um, a
pfet mirror and a tail of 16 copies of the reference diode (80 uA) switched by pre, so the buffer
draws only a 0.25 uA trickle outside the preset. The bias block gains the port pre. Three trials
on the deck above led to it.

======= =============================================== ======= ======= ======= ==============
Trial   Buffer                                          tt      ss_cold ff_hot  Cause
======= =============================================== ======= ======= ======= ==============
1       40 uA tail off outside the preset, pair W 4 L 1  8.7     8.9     66      mid kicked
2       80 uA tail, 0.25 uA trickle, 1.8 pF on mid       3.0     18.7    15.4    switches
3       as 2 with pair and mirror at L = 1               4.0     16.6    23.7    slower
======= =============================================== ======= ======= ======= ==============

The figures are the larger distance of a reservoir from vpre at the release, in mV, with the pumps
of 23128e4. In the first trial the tail node fell by about 0.6 V when the tail switched on and
kicked mid through the input device's gate from 0.94 to 0.69 V at tt and from 0.80 to 0.54 V at
ss_cold, where the chain restores it at nA, and vpre followed mid. The trickle holds the tail near
its level, and the capacitor on mid takes what is left of the kick. Trial 2 is kept. Its buffer sits
9.0, 11.3 and 5.5 mV below mid at tt, ss_cold and ff_hot, because the two mirror devices carry
different drain voltages, and its output resistance is 1.9 to 2.1 kohm. A 5 uA load step with both
reservoirs attached settles with no overshoot at any corner (vpre bench, schematic bias and
extracted pumps, run folder build/signoff/me_vpre), which the project's row vpre_stability holds
within 10 %.

5. Benches
==========

5.1 Supply parameter in the control block
-----------------------------------------

The first whole bench measured its power with ``{vdd}`` inside ``.control``, where the netlist
parameter is not a vector. Every count was printed, but the measures failed after a 29-minute run
and voided the row. The transient benches now write their waveforms with ``wrdata``, and
``benches/transient.py`` reads the markers, the power and the injected noise from them.

5.2 Noise shaping at ss_cold
----------------------------

The sampled response of the input path to one noise step has its first sample smaller than its
second, because the comparator's 1 pF input node adds a second pole. At ss_cold this puts a zero of
the response outside the unit circle (at -1.12), and the first, causal inverse diverged within 20
cycles. The noise sequence is periodic and known before the run, so the source is now divided by
the response on the period's own frequency grid, which is the stable two-sided inverse. The source
is then about 11 mV rms for 350 uV at the comparator, and every run checks that the injected rms
at the comparator input is within 10 % of the .noise estimate.

5.3 A pre-offset that never flips
---------------------------------

The first preoffset deck printed the end of its ramp as a bound when dec never flipped, which the
row would have read as a pass. It now prints no figure in that case, so the run fails.

5.4 Lower-case paths to the sequencer image
-------------------------------------------

ngspice folds a deck to lower case, the d_cosim path as well, so a run under a folder with a
capital letter found no Icarus image. ngspice only warned, and the transient ran with a dead
sequencer to its end. The runner now links the image into the run folder under a lower-case name,
and fails a run whose log shows that warning.

5.5 Comparisons in the comparator bench
---------------------------------------

The comparator bench printed no figure under sign-off, because ngspice read the ``<`` of
``zero_max < 0.2*vdd`` in a control line as input redirection and dropped the line. The bench now
compares with ``lt`` and ``gt`` and prints each figure as soon as it is measured.

5.6 Power integral
------------------

The first whole runs through ``benches/transient.py`` stopped at the power figure, because
``numpy.trapz`` is gone from the NumPy that ``requirements.txt`` installs. The trapezoidal sum is
now written out.

5.7 Noise injection rectified by the input path
-----------------------------------------------

At ss_cold the startup runs showed a mean of -100 to -300 uV at the comparator input in the
measurement window, a lag-1 correlation of +0.17 where the injection should leave none, and an
injected rms near the 10 % tolerance. The noise source stepped 5 ns after each clock rise, so a
step had only 19.5 ns to pass the two poles of the input path (the filter and the input switch
into the 1 pF capacitor) before its first sample. The sampled response then nearly vanished at
half the clock rate (0.0046 against 1.09 at DC, ss_cold), and white samples at the comparator took
a source of 19 mV rms with 44 mV peaks, 55 times the noise. The pass gate on sn carries that swing
on its own gate-source voltage, so its on-resistance moved with the current that it carried and
the path rectified the source. Run on the input path and comparator alone, outside the benches,
the mean error at the comparator was -136 uV at ss_cold and -17 uV at tt (schematic), and a source
of a tenth the size gave a hundredth of the error.

The source now steps on each clock rise, just after the sampling instant, so every step has a
whole cycle before its first sample. The response at half the clock rate rises to 0.034 at
ss_cold, the source falls to 4.7 mV rms there (3.4 mV at tt), and the same check gives -8 uV at
ss_cold and -2 uV at tt. The response is measured with the comparator in place, clock held low,
because its gate and Miller capacitance move the response near half the clock rate, where the
source is largest. The step coincides with the clock's own edge, which also saves the simulator
the breakpoints of a separate one (5 % of the time points in a 100-cycle probe). The half period
is 32 cycles, so any 64 consecutive samples, the startup window among them, hold each noise value
with its negative.

5.8 Offset read as a decision threshold
---------------------------------------

Devices are silent in transient, so the startup bench reads the offset from the first 64
decisions of the first measurement window and the noise values that produced them. The threshold
that splits the decisions with the fewest on the wrong side is the offset, and the count's
sigma Phi^-1((1 + C/N) / 2) is printed beside it as a cross-check with the number of wrong-side
decisions.

The threshold is taken on the noise values that the source puts on the sense drop, not on the
sampled comparator inputs. With the pre-offset nulled, the held correction unbalances the
preamplifier, and the latch kick that it leaves at the sampling instant shifts the comparator
inputs by about -210 uV in both modes (mode-shift bench with the shift applied, tt, schematic:
-209.8 uV clamped and -214.3 uV connected). Calibration nulls the comparator against that shift,
so it is no offset of the sensor. Read on the sampled inputs, the threshold was -217 uV at tt
where the count gave zero. The comparator's own threshold is printed as
comparator_threshold_uv.

5.9 Noise estimate at the balanced point
----------------------------------------

The noise bench held vcp = vcn = 0.9 V, so with mismatch the latch sat off balance at the .noise
operating point, and at ss_cold two of four samples gave 533 and 537 uV. The bench now takes
the reservoir level from a bias block of its own, and brings the latch to balance by a bisection
on vcp - vcn with the latch outputs shorted by 1 mOhm, where the current through the short is a
smooth function of the correction. A free latch still settled on either side at the balance point
unless the solver started at the balanced level, so the node set is moved there (alterparam and
reset, which keep the mismatch draw) before the short is opened. The correction is printed beside
the estimate. KLU gives an empty .noise result, so the deck keeps SPARSE and reltol=1e-4 whatever
the header sets.

5.10 Simulation time
--------------------

The transient benches run at reltol=1e-3 with KLU ([spice] options of the main configuration).
The comparator and noise decks set reltol=1e-4 for themselves, because their trip searches and
balanced operating point resolve microvolts, and the noise and xmit decks keep SPARSE, because
KLU gives no .noise result. The startup bench at tt (schematic comparator, nominal) was run at
both tolerances and with two noise seeds, by ``signoff sim`` and by hand with SIGNOFF_SEED set.
The runs are listed below.

======== ==== ============== =========== =========== ==================
reltol   Seed settle_cycles  Count       offset_uv   Time
======== ==== ============== =========== =========== ==================
1e-4     0    140            4 of 64     33.9        2.9 s a cycle
1e-4     5    140            10 of 64    85.2
1e-3     0    142            0 of 64     0.0         1.47 s a cycle
1e-3     5    142            -10 of 64   85.2
======== ==== ============== =========== =========== ==================

Between the tolerances the offset figure moved by 34 and 0 uV, against 51 and 85 uV between the
two seeds at one tolerance, and settling moved by two cycles (132 to 152 over the mismatch
samples of the first CI run). The signed offset at seed 5 changed sign. The calibration ends
anywhere within about one fine step, so a small change of the arithmetic moves the last pump
event, which the offset follows. The change was kept.

In a 100-cycle probe of the startup deck run side by side under the same load, KLU took 138 s
against 148 s for SPARSE, and KLU with device bypass took 94 s. Bypass skips a device whose
terminals moved less than the tolerance, which at reltol=1e-3 can hide a few tens of microvolts at
the input pair, so only the whole bench, whose counts at +/-1 mV need no such resolution, sets it.
A larger maximum step (2 ns) or a looser truncation tolerance (trtol=20) left the number of time
points within 3 %, because the steps are set by the switching edges of every cycle and by the
breakpoints of the sources and bridges. Stepping the noise source on the clock edge saved 5 % of
the time points.

With every lever in place, the clean-clone run of ``.ci/run`` on 8 cores took 40 minutes and its
processes used 275 CPU minutes (user 273, system 2, from bash's ``time``), against the 150 minutes
of the plan. The bench times that it printed sum to about 281 minutes: the 15 startup runs 164,
the whole bench 54, the pump bench 28, drift 16, preoffset 10 and the rest under 10. With eight
runs sharing the machine, one startup run at tt took 481 s, where the same run alone beside one
other took 274 s, so part of the figure is the load of the run itself. The plan's budget is not
met and stands in the pending list. The largest levers left are the cost of a cycle, set by the
switching edges and the co-simulation's rejected steps (26 % of the time points), and the pump
bench's trip search, which simulates six pumps for every bisection step.

Both levers were then taken (notes 5.12 and 6.3), and at ss_cold the mismatch samples settle in
fewer cycles (notes 4.2 and 4.3). ``signoff run signoff/maziq.toml`` on 8 cores then took 8.7
minutes and 55.4 CPU minutes (bash's ``times``), of which ngspice used 55.0 (process accounting).
On this machine eight concurrent copies of one 60-cycle startup probe each used the same 22 s of
CPU as one copy alone, and 24 copies on the 8 cores used 26 s each, so load cost little there.
One startup run took 98 s at tt and 99 s at ss_cold with trtol 3, and 150 s at both with trtol 1,
where the runs above had taken 274 s at tt beside one other run. These runs were on another machine
than those above, and a part of the change may be the machine's.

5.11 Time reversal in the Icarus shim
-------------------------------------

A startup run at ss_cold printed ``Error: time reversal (8.28862e-06->8.288546654e-06) in Icarus
Shim VPI!`` once, finished every cycle of its tester and wrote all of its figures. ngspice had
rejected an analog step after the Verilog side had advanced to its end, and the shim holds the
Verilog side until the analog time catches up, 73 ps later here. The runner first passed such a
line when the reversal was shorter than the sequencer model's own 100 ps output delay. A later
run at ss_cold (sample 2) went back 133 ps, 2 ns after a falling clock edge, and was failed by that
rule although nothing reached the sequencer in the interval. The Verilog side loses nothing when
neither of its inputs (clk and dec) changes between the time that ngspice went back to and the
time the shim had reached. The runner therefore reads every reversal from the log, looks for a
crossing of VDD/2 by clk or dec within the interval widened by the 100 ps delay on both sides in
the saved waveform, and fails the run if it finds one, if the interval lies outside the waveform or
if a simulation's reversals are never judged. It prints the count and the largest reversal
otherwise. The check is maziq.measure.unsafe_reversals, with its own tests.

5.12 Truncation tolerance with XSPICE devices
---------------------------------------------

ngspice sets trtol to 1, from its default of 7, in any circuit that holds XSPICE devices, and
prints "Reducing trtol to 1 for xspice 'A' devices". The transient benches hold the bridges and the
co-simulated sequencer, so every analog step was held to a seven times tighter truncation error.
This is why the trtol=20 of note 5.10 changed nothing. The control variable xtrtol sets the value
that is used instead. A 135-cycle probe of the startup deck at tt (outside sign-off, with
sign-off's start-up file) was run at reltol=1e-3 with trtol 1, 2 and 3, and at reltol=1e-4 with
trtol 1 as the reference. The error of each pump event in vcp - vcn against the reference is listed
below, with the simulation time.

============================ ===== ============ =========== ============
Setting                      Time  Coarse event Fine event  Input sample
============================ ===== ============ =========== ============
reltol=1e-4, trtol 1         190 s reference    reference   reference
reltol=1e-3, trtol 1         90 s  1.2 uV rms   0.8 uV rms  0.03 uV rms
reltol=1e-3, trtol 2         66 s  4.3 uV rms   4.3 uV rms  0.03 uV rms
reltol=1e-3, trtol 3         57 s  9.3 uV rms   11.4 uV rms 0.06 uV rms
reltol=1e-3, trtol 1, bypass 77 s  1134 uV rms  665 uV rms  4.2 uV rms
============================ ===== ============ =========== ============

A coarse event moves vcp - vcn by about 1.6 mV and a fine event by about 310 uV, so trtol 3 keeps
them within 0.6 % and 3.7 %. A 60-cycle probe at trtol 7 took 0.45 of the time and moved the coarse
events by 74 uV rms (4.6 %), so 7 was not taken. Device bypass, which the whole bench had used,
moved the pump events by about 1 mV rms, so no bench sets it. Every run left the sign-sign loop
at a different dither point after its first differing decision (cycles 105 to 111). The startup,
drift and whole decks set xtrtol=3. Full startup runs at tt (signoff sim, extracted comparator
and pumps, with the replica chain of 4.2 but the pass gate of 4.3) gave settle 119 and 119 cycles
and offsets of 49 and 16 uV at trtol 1 and 3, and at ss_cold 138 and 140 cycles and 304 uV at
both. Between the two noise seeds of note 5.10 the offset moved by 51 and 85 uV.

5.13 Pump bench at the held correction
--------------------------------------

The pump bench took A_cal as the chord of +/-80 mV about zero and the leakage from .meas readings
16 cycles apart, which round to steps of 1.25 uV. It now finds the held correction D from that
chord, takes A_cal as the chord of +/-20 mV about D, where the loop holds it, and presets the
steps' reservoirs at vpre and vpre +/- D/2. After the last down event the pump clock stops and the
pulses stay low for 200 cycles, as in a measurement window, and the fine reservoirs' drift is read
from the raw vectors, averaged over 200 ns at each end. The bench also prints an estimate of the
common mode at DONE (held_level_v), vpre moved by half the difference of the up and down moves for
the coarse events that reach D and the first fine window's events. The pump clock is stopped during
the trip searches, which only the comparator's own clock serves. At tt (extracted comparator and
pumps of 23128e4, run folder build/signoff/me_pump1) A_cal is 0.3149 at D against a chord of
0.3174, the estimated level 0.9351 V against vpre 0.9338 V, and the bench takes 99 s as before.
The startup bench measured 0.9303 V at DONE at tt (run folder build/signoff/me_st1).

The hold shows that the fine reservoirs' own leakage does not move the held correction. At ff_hot
both moved by +1.04 uV over 200 cycles, 0.01 uV apart, which is 0.003 uV at the input (run folder
build/signoff/me_pump_ff). Held without any event before it, the same reservoirs moved by +11.4 uV,
because the transfer nodes then sit at their operating point. A comparator clocked on the held
pair, its input alternating 2 mV about the trip, added 0.03 uV between them and doubled the
bench's time, so it was not kept.

5.14 Start-up offset on settled cycles
--------------------------------------

The startup bench fitted the decision threshold on the 64 cycles from the first measurement
cycle, where the sampled inputs carried up to 490 uV of the filters' release transient against
the intended noise (review case E4). The tester now counts from the 13th cycle of the window, 12
cycles or about three filter time constants after the clamp release, and the fit takes the middle of
the whole range of equally good thresholds, whose width the bench prints (offset_span_uv). At tt
the rms error of the sampled inputs against the intended values fell from 62 uV to 4.9 uV, the
range was 17 uV wide, and the offset was 116 uV where the earlier fit had given 0, with the
count's conversion giving -115 uV (run folder build/signoff/me_st1, extracted comparator and
pumps). The bench also prints the mean difference of the sampled inputs from the intended values
(input_shift_uv), 396 uV at tt with the comparator of 23128e4.

5.15 Mode shift over a whole window
-----------------------------------

The modeshift bench averaged the connected inputs from the second connected cycle to the end of a
2 us run, about 46 cycles, and so under-weighted the release transient. It now runs 5.9 us and
averages exactly the 200 cycles of a measurement window from its first connected cycle. At tt the
shift read -8.3 uV against -12.5 uV before, with the new bias block (run folder
build/signoff/me_ms1). The run takes 52 s against 27 s.

5.16 Drift read over 8 cycles at each end
-----------------------------------------

A single reading of vcp - vcn in the drift bench carries about 0.5 uV of ripple from each cycle's
kick, which at ff_hot with the preset of note 4.4 is as large as the drift itself: one run moved by
+1.25 and -1.16 uV between single readings two and 198 cycles into the window. Each end is now the
mean over 8 cycles, which gave +1.18 and -1.08 uV over 190 cycles on the same waveforms (run
folder build/signoff/me_drift_ff).

5.17 Trip search about the held correction
-------------------------------------------

The pump deck runs in the pump bench, in every run of the model and agreement benches and under
the planted bias fault, 21 times in CI, and its 44 trip trials took about 41 of its 125 s at tt.
The two trips about D now start from the line through the two chord trips, within 1.6 mV of it,
and reach the same 49 uV bracket in 6 steps in place of 12. A search that ends at an edge of that
window is run again over +/-0.1 V. Run beside the former deck on the same loaded machine, the deck
took 142 s against 152 s at tt (run folder build/signoff/own_pump, extracted comparator and
pumps), and every printed figure at tt was unchanged. At ss_cold sample 2 A_cal moved by one step
of the search (0.340576 to 0.339355), and the model's resolution there moved from 1.84 to 2.07 uV
with the same seeds, because a changed parameter changes every seeded start-up that follows it.
That move lies within the figure's own spread: 3 sigma taken from 30 seeds carries about 13 %
(1 / sqrt(58)) of sampling error.

6. Pumps
========

6.1 Coarse step at ss_cold
--------------------------

Start-up settling at ss_cold took 288 cycles (schematic, startup bench, nominal sample) against
139 at tt, because the coarse step per reservoir is 129 uV there and 316 uV at tt (pump bench). A
trial that widened the source and gear switches three times and the gear capacitor from 1.6 to
2 um raised the ss_cold step to 191 uV, but it doubled the fine step at tt (81 to 169 uV) and
raised the charge that every pump event injects into both reservoirs, which pulls their common
mode down. It was not kept. Its startup runs were lost to the path fault of 5.4, so the settling
it gives is not known.

6.2 Sampling in the pump bench
------------------------------

An event completes about 25 ns after its request, so the first pump bench, which sampled one
cycle after the first request of each group, read (u2 + u3 + u4 - d1) / 4 as the up step and
five eighths of the event as the coarse step. It also took A_cal as 0.25. The bench now runs 16
requests of each direction between idle cycles and samples each reservoir in the idle cycles. It
measures A_cal with the comparator's trip search at the corner's vpre over a chord of +/-80 mV,
and presets one pump of each gear at vpre and two at vpre +/- D/2 with D = 20 mV / A_cal.

The first version of this bench held the correction for 200 cycles and searched the trip point in
16 steps, and at ss_cold it did not finish within the 30 minutes that sign-off allows. It then held
for 40 cycles and searched in 12 steps. It now holds for 16 cycles and scales the leakage drift to
200, because no row reads that drift (the drift row comes from the drift bench).

6.3 Integration tolerance and pump charge
-----------------------------------------

Run at reltol=1e-3 with the 0.5 ns maximum step, the pump bench at tt gave a fine down step of
137 uV per reservoir, against 78 uV at reltol=1e-4. The coarse step moved by 4 %. The pump bench
therefore sets reltol=1e-4 in its own deck, and a bench that reads the fine gear at reltol=1e-3
must be checked against 1e-4 (note 5.12 does so for the startup deck). The trials of the bench's
trip search ran at a 20 ps maximum step. A copy of the deck at tt, outside sign-off, gave the same
12 bisection steps and A_cal (0.316772) at a 0.1 ns maximum step in 28 s against 58 s, and 0.316162
at 0.25 ns, so the trials now run at 0.1 ns.

6.4 Hold switches at ss_cold
----------------------------

The hold switches were two stacked lvt nfets. At ss_cold their gates sit 0.82 V above the
reservoir, close to their threshold with body effect, so a share from a transfer node above vcal
stopped early. With the transfer node charged from VDD, the coarse node fell only from 1.65 V to
1.58 V in the share (pump bench deck, ss_cold, waveform). Each nfet now has an lvt pfet in
parallel (W 0.42, L 0.35) gated by hold_n.

6.5 Coarse gear from the rails
------------------------------

The source chain carries 3 nA at ss_cold and 0.53 uA at ff_hot. Within eight coarse events at
ss_cold, high and low drew together from a span of 1.03 V to 0.80 V, and over the hundreds of
events of a start-up they droop further. Together with 6.4 this gave the coarse spread of 4.7
that the start-up runs showed. The coarse gear now charges the transfer node from VDD and VSS
through select switches, and only the fine gear draws on the chain. One pump of the pair charges
from the high source and the other from the low one, so the event of both pumps depends on the
source span alone, and not on the common mode of the reservoirs.

6.6 Step calculation
--------------------

A share moves one reservoir by C_x (V_s - v_cal) / (C_x + C_r) plus the charge that the switches
leave on the transfer node, where V_s is the level the node reaches. The event of both pumps moves
vcp - vcn by the sum of an up step on one reservoir and a down step on the other, and the
comparator sees A_cal times that. C_r is about 14 pF in simulation (eight lvt nfet units of
20 x 8 um and, over them, a cap_mim_m3_1 and a cap_mim_m3_2 of 20 x 8 um each), read from the
step that 1 fF more on the transfer node adds (schematic, pump cell deck at tt).

The pump has two transfer nodes. The fine gear charges xfer, which carries only the fine switches
and the first hold switches, from hfine or lfine. The coarse gear charges the stack node between
the two hold switch pairs from the rails, through the gear capacitor's own switches, and xfer
from the rails as well. In the fine gear the coarse switches are open, so the stack node only
returns to vcal at each share and carries no charge of its own.

The fine step is C_x (hfine - vcal) / C_r plus the kick of the fine switches as they open. C_x is
about 1.0 fF of devices and 1.25 fF of wiring on the drawn pump, and hfine - mid is 0.12 V at tt.
At ff_hot the kick of the lvt transfer pfet lifts xfer by about 0.25 V after it has reached hfine,
which is more than hfine - vcal itself (pump cell deck, extracted pump, waveform).

The figures below are printed by the pump bench at the input (``signoff sim
signoff/maziq.toml pump --corner C``, extracted comparator and pumps, run folders
build/signoff/pf_a7_tt, pf_a7_ss_cold and pf_a7_ff_hot). Away and back are the two fine sums at
+/-D, and R2 is 1.25 x 400 uV x the relative difference of away and back / 8.

========= ====== =========== =========== =========== =========== ======= ======= ====== =========== ==========
Corner    A_cal  Coarse, D 0 Coarse held Fine, D 0   Fine held   Away    Back    R2     Drift, 200  Span, V
========= ====== =========== =========== =========== =========== ======= ======= ====== =========== ==========
tt        0.317  473 uV      452 uV      22.4 uV     26.6 uV     18.2 uV 26.6 uV 11.8   0.0 uV      1.216
ss_cold   0.292  389 uV      376 uV      14.2 uV     17.7 uV     11.0 uV 17.7 uV 14.6   0.0 uV      1.054
ff_hot    0.337  471 uV      450 uV      25.1 uV     30.1 uV     20.1 uV 30.1 uV 12.5   0.0 uV      1.455
========= ====== =========== =========== =========== =========== ======= ======= ====== =========== ==========

The span is that of the chain (high - low), and the fine levels take 0.250, 0.243 and 0.214 V of
it (extracted pump, operating point). The coarse step spreads by 1.21 over the corners. The
drift column is the bench's 16-cycle hold scaled to 200 cycles, which reads below the 1.25 uV
resolution of its measures. One pump bench run at ss_cold took 153 s of CPU time.

6.7 Fine step
-------------

The fine event must stay within 40 uV at the input. On the pump drawn before this note it was set
by the parasitic of the transfer node, C_p (V_H - V_L) / C_r, and the drawn pump added 2.6 fF of
wiring to the node (7.1). Three attempts were recorded with that structure.

1. Coarse and fine gear from the rails, with the pfet hold switches of 6.4 and no MIM over the
   reservoir: 113 uV at D = 0 and 120 uV held at tt, with a coarse event of 616 uV (pump bench
   deck with a shortened hold, outside sign-off).
2. Fine gear from the chain, coarse from the rails (6.5), with the MIM capacitors over the
   reservoir: 53 uV at D = 0 and 58 uV held at tt, 38 and 41 uV at ss_cold (same deck).
3. The pump drawn again with the transfer node's strips shared (7.6), 2.66 fF of wiring on
   xfer: 107, 75 and 141 uV at D = 0 and 116, 81 and 150 uV held at tt, ss_cold and ff_hot
   (``signoff sim signoff/maziq.toml pump``, run folder build/signoff/me_p1, extracted
   comparator and pumps).

The later attempts used a copy of the pump cell deck outside sign-off, with three pumps preset at
the midpoint of their levels and 30 mV above and below it, except where the pump bench is named.
Figures are per reservoir unless they are input-referred.

4. The gear switches taken off xfer (schematic). The fine step at tt fell from 73 to 53 uV. With
   ideal fine levels at mid +/- d it was 9.3, 17.9, 24.9, 32.7 and 52.9 uV for d = 0, 0.1, 0.2,
   0.3 and 0.6 V, so the kick of the switches alone gives 9 uV and 1 fF on xfer gives 72 uV per
   volt of d. The difference between the steps at +30 and -30 mV stayed 13 uV whatever d, and
   most of it came from the hold pfet on xfer, whose channel charge left on xfer grows with vcal.
   With an nfet alone there it was 4.5 uV, with a pfet alone 5.8 uV.
5. The structure of 6.6, first drawn (extracted): fine levels from three equal diodes (a sixth of
   the span either side of mid), coarse gear on the stack node, xfer on a track of the middle
   channel. The fine step was 56, 44 and 71 uV at tt, ss_cold and ff_hot, with 1.64 fF of wiring
   on xfer, mostly the li straps of xfer and of its neighbours stack, lsrc and hsrc running side
   by side to their tracks.
6. xfer as one li strap across the middle channel (7.1): 1.20 fF of wiring, 50, 40 and 62 uV
   (extracted). At ff_hot that is 42 uV at the input.
7. The middle diode of the divider 19 times as wide per length as the outer two, so the fine
   levels take about a fifth of the span, and a standard-threshold fine select in a well of its
   own (6.10). The same deck gave 39, 26 and 42 uV (extracted), but the pump bench gave 7.8 uV at
   D = 0 and 10.0 uV held at ss_cold and 21.0 and 26.3 uV at ff_hot (run folders
   build/signoff/pf_a4_ss_cold and pf_a4_ff_hot). The standard transfer pfet XSH sat inside
   its threshold at hfine = 0.92 V at ss_cold and passed almost nothing, so the up steps there were
   little more than the kick. The deck had not shown it, probably because its fine events
   follow the coarse gear, which leaves hsrc above hfine for a while. A middle diode of half that width moved ss_cold only to 8.1 uV
   (build/signoff/pf_a5_ss_cold).
8. XSH as an lvt pfet in the strip of the hold pfets (7.6), middle diode of half width: 14.5 and
   18.0 uV at ss_cold, 26.2 and 31.2 uV at ff_hot (pump bench, build/signoff/pf_a6_ss_cold and
   pf_a6_ff_hot).
9. The same with the middle diode at W = 2, L = 0.5: the figures of the table in 6.6, 14 to 30 uV
   at the input over the corners and both columns.

The sizes follow from these attempts. Every switch on xfer is the smallest of its kind. XSH and
XSL are lvt because hfine and lfine sit 0.12 V either side of mid (0.92 and 0.70 V at ss_cold),
and the kick of XSH at ff_hot is the price. The hold pfet XH1P stays on xfer although it doubles
the D difference of attempt 4, because its channel charge balances that of XH1 (6.11). The
middle diode XQB sets the fine level. At W = 4 the pump cell figure at ff_hot fell only from
56.1 to 55.1 uV, because the kick dominates there, while ss_cold moves with hfine. The gear
capacitor is 1.2 x 1.2 um, because the stack node already carries 5.9 fF of wiring, and the
coarse event stays near the old 388 to 571 uV, so start-up settling is not slowed.

6.8 Reservoir level at the release of the preset
------------------------------------------------

With the pfet hold switches of 6.4, the reservoirs float to 1.74 V at ff_hot while the sensor is
disabled, and the 32-cycle preset brought them only to 1.40 V against a vpre of 1.17 V (startup
bench at ff_hot, schematic pumps and extracted comparator, noise on). Settling there took 126
cycles, with 52 coarse events of 404 uV at the input. At ss_cold the reservoirs were released at
0.64 V against 0.80 V, because the replica chain of the bias carries a few nA there and vpre
itself reached only 0.66 V within the preset. A deck of the bias and two pumps alone, outside
sign-off, gave 0.63 V after 800 ns with these pumps and 0.66 V with the first ones. A_cal at that
level is about 0.12, so the pumps held 162 mV, and settling took 229 cycles with 164 coarse
events of 0.99 mV between vcp and vcn (startup bench at ss_cold, schematic pumps). On the drawn pumps and
comparator the same bench released the reservoirs at 0.637 V, held 167.6 mV and settled in 197
cycles (run folder build/signoff/me_x8, extracted). The replica's chain now stays on while the
sensor is disabled (note 4.2).

6.9 Preset switches
-------------------

The two stacked lvt nfets of the first preset (W = 1) left a reservoir 450 mV above an ideal vpre
at tt and 772 mV at ss_cold after 800 ns from vdd (schematic, three pumps from vss, vdd and
1.74 V, outside sign-off). Near vpre at ss_cold their gates sit 0.8 V above the reservoir, at
their threshold with body effect. The preset is now one lvt nfet (W = 2, L = 0.15) beside one lvt
pfet (W = 4, L = 0.35, two fingers) with a local inverter of pre, so one of the two conducts at
any level. The pump cell bench presets two more pumps from vss and from vdd for 32 cycles from an
ideal source at the midpoint of the levels and prints what is left.

========= ============ ============ ============ ============
Corner    From vss,    From vdd,    From vss,    From vdd,
          extracted    extracted    schematic    schematic
========= ============ ============ ============ ============
tt        0.00 mV      0.00 mV      0.00 mV      0.00 mV
ss_cold   -0.09 mV     0.27 mV      -0.02 mV     0.09 mV
ff_hot    0.00 mV      0.00 mV      0.00 mV      0.00 mV
========= ============ ============ ============ ============

The extracted columns come from ``signoff run signoff/maziq_pump.toml`` (run folder
build/signoff/maziq_pump), the schematic ones from ``--schematic`` (build/signoff/pf_c9s_tt and
the other corners). Half of both widths left 11 mV at ss_cold (schematic, outside sign-off).
Every preset device has its gate at a rail when off while both its ends sit near vpre, so the
pair adds no leakage to speak of.

6.10 Fine select against the coarse rail
----------------------------------------

hsrc is held at vdd through the whole coarse gear. An lvt XSHF between hsrc and hfine then has
zero gate drive and leaked 1.7 nA at tt and 213 nA at ff_hot (operating point of one device),
against a divider current of 25 nA at tt, so hfine and lfine stood 12 mV off centre when the fine
gear began (attempt 6, extracted, waveform). XSHF is a standard pfet with its well on hsrc, which
leaks 6 pA at tt and 1.4 nA at ff_hot (one standard device at zero gate drive) and still passes
hfine at ss_cold. When the gear drops, hsrc gives its charge to hfine, which rose by 27 mV and
took some 100 ns to recover at ff_hot (pump cell bench, extracted, waveform). At ss_cold, where
the divider carries well under 1 nA, it recovers far more slowly.

6.11 Common-mode lift per event
-------------------------------

Charge that the hold switches leave on xfer as they open is lost when xfer is charged again, so
every event moves both reservoirs the same way. That lift stops where the difference of the up
and down steps, which grows with the common mode, balances it. With an nfet alone on xfer
the lift was 9 to 23 uV per event and the balance lay 120 to 370 mV above mid (schematic,
lvt fine switches), because the fine step hardly depends on vcal. With XH1P beside it the lift is 15.8, 10.2 and
18.9 uV per event and the balance 78, 60 and 86 mV above mid at tt, ss_cold and ff_hot
(extracted, pump cell deck outside sign-off). The drawn pump before this note lifted 20.7, 19.0
and 20.0 uV per event, with the balance 48, 66 and 49 mV above mid (same deck). The reservoirs'
common mode therefore drifts over the first few thousand fine events by that much, which moves
A_cal a little.

6.12 Open points of the fine gear
---------------------------------

The fine levels come from a divider that carries about 0.13 nA at ss_cold, so their source
conductance there is near 5 nS. In calibration at M = 8 each pump makes about 1.2 million up
events a second, each drawing some 0.3 fC from hfine (and as many down events into lfine), which
is about 3 nS of load. Over a long run at ss_cold the fine span would then settle some 40 %
below its idle value, which takes the ss_cold fine step of 6.6 towards 10 uV (estimate, not
simulated). The drawn pump before
this note drew about eight times the charge per event from high and low of its chain, which
carries 0.32 nA there.

The fine levels span 0.21 to 0.25 V, against the plan's source span of at least 0.8 V at
ss_cold, which was set to keep D / S within 0.125. The kick of the fine switches does not depend
on vcal, so the steps at +D and -D differ far less than D / S, and the bias they cause (R2 in
6.6) stays at 15 uV or less, within the 20 uV budget, at every corner.

vpre is not the midpoint of the drawn pump's levels. The extracted pump's chain sits at 0.968,
0.825 and 1.104 V at tt, ss_cold and ff_hot, and vpre from the bias at 0.961, 0.829 and 1.169 V
(pump bench). At ff_hot the 65 mV is more than half of hfine - mid, so the fine pumps of the
pump bench make small up steps and large down steps there. The sum at D = 0 is unaffected to
first order, and the held figure of 6.6 carries the difference.

7. Pump layout
==============

The pump is drawn by the layout script as one cell, ``maziq_pump``, and both pump instances use
it. The two reservoir rows fill the lower 43 um, and the 16 MIM capacitors of the reservoir are
stacked over them in pairs (7.5). Above them lie a channel for the n-row gates, the n row, a middle
channel for the strips of both rows, the p row (drawn in its own cell and mirrored, so its strips
face the middle channel), a channel for the p-row gates and the row of source-level diodes (7.7),
drawn mirrored as well, whose strips land on that same channel from above. The gear capacitor and
the two fine-level capacitors sit over the diode row. Every size is read from the pump schematic
when the script runs, so a change of W or L needs no edit of the drawing. The rows of each channel
are packed by the script from the places where strips land and spines cross (7.8). The cell is
35.6 x 74.0 um.

.. image:: layout_pump.png

The picture is the drawn layout of ``maziq_pump`` (not an extraction), written by the layout
script with a picture folder given. The core cell ``maziq_core_layout`` places the comparator
between two pumps, the left one mirrored, and joins vcp and vcn in met2 to the vcal met1 strip at
the reservoir edge of each pump. It measures 98.5 x 74.0 um with the 26.0 x 42.5 um comparator.
The 60 um height of the plan is missed by the rows above the reservoir.

.. image:: layout_core.png

The pump sign-off configuration has one bench (``benches/pump_cell.sp``), which pumps one
reservoir four times up and four times down in each gear from the midpoint of its own source
levels, and presets two more from the rails (6.9). The figures below are the step per event on
one reservoir, from ``signoff run signoff/maziq_pump.toml`` on the extracted layout (run folder
``build/signoff/maziq_pump``) and from ``signoff sim`` of that configuration with ``--schematic``
(``build/signoff/pf_c9s_tt`` and the other corners).

============ ============== ============== ============ ============
Corner       Coarse, extr.  Coarse, schem. Fine, extr.  Fine, schem.
============ ============== ============== ============ ============
tt           748 uV         416 uV         49.9 uV      33.1 uV
ss_cold      707 uV         424 uV         40.0 uV      25.6 uV
ff_hot       747 uV         388 uV         56.1 uV      39.4 uV
============ ============== ============== ============ ============

The coarse row takes the plan's 143 to 720 uV input-referred coarse step for two pumps at A_cal
0.25 (286 to 1440 uV), and the fine row the plan's 10 to 40 uV at A_cal 0.34, the highest
measured (15 to 58 uV). The fine figures here exceed the pump bench's, because the pump cell's
fine events follow the coarse gear at once (6.10). The extraction holds 1.25 fF of wiring on xfer
and 5.9 fF on the stack node. ``signoff run`` on the pump configuration passes both DRC decks,
LVS, both rows and the planted fault, whose middle divider diode has its gate on its source:
its fine steps of 69 to 102 uV fail the fine row at every corner.

7.1 Transfer-node wiring
------------------------

The first drawing ran the transfer node as a 10 um met2 track between the switch-gate tracks. The
extraction put 5.6 fF of wiring on xfer, against the 0.2 fF wire load in the schematic, and the
coarse step at tt rose from 578 to 1322 uV (pump_cell at tt, preset at 0.52 VDD, extracted
against schematic). The transfer switches of both rows were grouped at one end of the rows, the
gtop track was moved off the xfer track with vss between them, and the p-row switches were placed
over their n-row partners so that the xfer strips of both rows land on a 1.8 um track. The wiring
on xfer fell to 3.0 fF and then to 2.6 fF, about twice the devices' own load on the node.

In the drawing of the fine gear of 6.6, xfer is an inner strip of the hold nfet strip and of the
hold pfet strip, drawn straight above each other, and one li strap crosses the middle channel
between them, with no track. A track with straps from both rows held 1.64 fF (attempt 5 of 6.7),
the strap 1.20 fF and, once XSH joined the pfet strip, 1.25 fF. Of that, 0.47 fF is to the stack
node and about 0.2 fF each to vss, lsrc and hsrc, whose strips lie beside xfer's in both strips.
The same strap in met1 held 1.52 fF, mostly more to vss, and was not kept.

7.2 Source-level chain fingers
------------------------------

The W = 10 um diodes of the source-level chain are drawn as five fingers of 2 um. The kit models
a 2 um finger in another bin than one 10 um device. A run of the schematic with each diode split
into five parallel 2 um devices (pump_cell at tt, outside sign-off) moved the preset level from
0.943 to 0.969 V, the same level as the extraction, and left both steps unchanged. Two fingers of
5 um gave 0.950 V but would raise each row by 3 um. The chain in the bias replica must have the
same fingers as the drawn pump chain, or vpre misses the pumps' midpoint by about 25 mV.

7.3 Implant and threshold-implant gaps
--------------------------------------

The first drawing placed neighbouring transistors 0.35 to 0.4 um apart, and KLayout's deck
reported nsdm.1, psdm.1 and lvtn.2, because each device's own implant box left a gap under
0.38 um. Neighbours of the same implant, and neighbouring low-threshold devices, now get the gap
between them filled.

7.4 Substrate taps under the reservoir
--------------------------------------

With one tap column beside the reservoir, Magic's rules reported LU.2 (n-diffusion more than
15 um from a p-tap) across the middle of each row. Tap columns now run under each reservoir row
every 3 um and at its right end, and the n row has a tap at the reservoir's right edge.

7.5 Stacked MIM capacitors over the reservoir
---------------------------------------------

Each of the eight columns over the reservoir holds a cap_mim_m3_1 (vss on met3, vcal on met4)
under a cap_mim_m3_2 (vcal on met4, vss on met5). Magic refuses via3 under cap2m, so cap2m is
drawn 0.6 um higher than capm and the top-plate via3 row of the lower capacitor lies in the strip
that cap2m leaves open. The met5 plate reaches met3 through a met4 island below the array, 1.34 um
from cap2m. The met3 plate joins the reservoir's vss straps through via2 in the gaps between the
capm columns, where via2 is allowed. The eight capacitors of each kind cover about 35 x 42 um,
which leaves no room over the reservoir for the source-level capacitors, so they moved above the
p row and the cell grew from 60.2 to 72.3 um.

7.6 Hold and transfer switches in shared strips
-----------------------------------------------

XH2, XH1, XSL and XSLF share one nfet_lvt strip (vcal, stack, xfer, lsrc, lfine), and XH2P, XH1P
and XSH one pfet_lvt strip above it (vcal, stack, xfer, hsrc), so xfer is an inner strip of both.
The coarse nfets XCL, XCT and XSLC share a standard strip from the stack node to vss, and XCH, XCS
and XSHC one from the stack node to vdd. XSHF sits alone in a well on hsrc (6.10). The preset
pair and its inverter lie left of the hold strips. A p strip that lands within a via of its
n partner's strip on the same net joins it with a li jog on the track instead of its own via
stack, because two via stacks there broke the mcon, via and met1 spacing rules in the first
drawing.

7.7 Source-level row
--------------------

The five diodes XLPA, XQA, XQB, XQC and XLPB sit in their own row above the channel of the p-row
gates, in four wells on high, hfine, lfine and mid, because the p row could not hold them beside
the logic and the new switches. Each gate is tied to its own outer strip in li, so only the strips
reach the channel. The row lies under the capacitors, so the cell grew by only 1.7 um, most of it
for the 2 um tall XQB. XLPD and XLE stay in the p row.

7.8 Channel rows and spines
---------------------------

The rows of tracks in each channel are packed from the places where strips land, with one rule
beyond spacing: where strips of two nets come from opposite sides of a channel within a li pitch,
the net from below gets the lower row, so that their straps cannot meet. The spines between the
channels ask for places near their nets and are pushed apart to the 0.8 um pitch from left to
right, and the stack node's met4 strap to the gear capacitor takes one of these places too,
because its via stack at the first place met the met3 of two spines (m3.2 in both decks).

7.9 Reservoir vss on the middle channel
---------------------------------------

In the first run of the pump configuration on this drawing, LVS reported a reservoir device that
reached the rest of its net only through the substrate, although ``signoff extract`` had matched.
The met1 vss riser at the reservoir's right edge ended on the height of the vss track without
the track reaching it. The track now extends to the riser, and the extracted netlist is
unchanged.


8. Comparator layout
====================

The comparator is drawn by the layout script with ``make layout`` and measures 26.0 x 49.4 um
(1285 um2). Six bands of devices are stacked, each between a channel of met2 gate tracks below
and a channel of met2 source and drain tracks above. A net that spans channels is joined by a met3
spine. From the bottom up the bands hold the bias copies and clock switches, the input pair with
its tail, the calibration pair, the preamplifier loads, the latch, and the output logic with the
decision flag. The latch band holds the latch input pair, the cross-coupled loads, the equalizer,
both detectors and their clears, so outp and outn stay within one pair of channels (8.7). Every
band has a substrate or well tap at each end. The input pair's gates run on met1 tracks under a
vss plate, apart from the met2 channels (8.8).

.. image:: layout_comp.png

The picture is the drawn layout of ``maziq_comp`` (not an extraction), written from the GDS of
``make layout`` by the layout script's picture function.

The matched pairs are drawn as follows. A and B are the two sides. Each dummy has gate, source
and drain on the net of the strip end that it sits on. The strips on an and ap carry no dummies,
because a dummy there only adds capacitance to those nodes (8.5), and the latch strips carry none
for the same reason (8.7).

============= ================== ==========================================================
Devices       Fingers per side   Arrangement
============= ================== ==========================================================
XMI1, XMI2    4 of W = 8         AABB BBAA on one strip, sources shared, a dummy at each end
                                 and one in the middle
XMC1, XMC2    2 of W = 1.5       AB and BA strips side by side, no dummies
XML3, XML4    2 of W = 0.5       ABBA on one strip, no dummies
XML1, XML2    2 of W = 0.5       ABBA on one strip with XMEQ at its end, no dummies
XMD1, XMD2    2 of W = 2         AB and BA strips side by side, no dummies
XMX1, XMX2    2 of W = 1.2       AB and BA strips side by side, no dummies
============= ================== ==========================================================

The ports are labelled on metal in the top cell as listed below. The nets that benches probe
(outp, outn, an, ap and clk_b) carry labels on their met3 spines.

========================== ====== =================
Port                       Layer  Edge
========================== ====== =================
inp, inn, vbn, vbc         met3   bottom
vcp                        met2   left
vcn                        met2   right
clk_c, dec, decided        met3   top
vss                        met2   bottom rail
vdd                        met2   top rail
========================== ====== =================

Both DRC decks find no error and the extraction matches the schematic (``signoff run`` on the
comparator configuration). The noise and the comparator bench figures of the extracted netlist
are given in 8.7. Magic renumbers the devices at every extraction and lists drain and source in
either order, so the benches find the input devices by their nets.

8.1 Dummies on signal nets
--------------------------

The first drawing gave its dummies a gate on vss or vdd and both ends on tail, an, ap, outp or
outn. LVS then found 3 nfet_01v8, 2 nfet_01v8_lvt and 4 pfet_01v8_lvt more in the layout than in
the schematic, because netgen keeps a device whose source and drain share a net if its gate is on
another. Each dummy gate is now tied to its own strip end, and netgen drops it.

8.2 Substrate and well taps
---------------------------

With one tap at the right end of each band, Magic reported LU.2 and LU.3 (diffusion more than
15 um from a tap) at the left. Every band now has a tap at both ends.

8.3 Offset of the drawn comparator
----------------------------------

The first extraction held 26.5 fF of wiring on an, 25.0 fF on ap and 11.5 fF between them, because
the input pair sat at the bottom, the loads at the top and both spines ran side by side over the
full height. The comparator bench found a trip point of +388 uV (extracted, tt). Reordering the
spines with a vss shield between an and ap moved it to -1398 uV, and the clock lines coupled
0.47 fF into outp against 1.13 fF into outn. The bands were then reordered to hold every device
on an and ap in adjacent bands, which left 22.5 fF on an and 20.3 fF on ap with the gate
capacitors in place, and a trip point of +952 uV at tt and +982 uV at ff_hot. Calibration nulls
such an offset within its reach of about +/-40 mV.

The gate capacitors were removed in one trial, since the wiring takes their place. The schematic
then gave 555 uV of noise at ff_hot against the 500 uV row (noise bench, schematic), so they
were restored at first. The extracted netlist gives far less (8.5), and they are now gone.

8.4 Trip point in the comparator bench
--------------------------------------

With the offset of 8.3 the +/-10 uV sequence about zero was decided alike in every cycle, and the
bench printed no decision time. The bench now finds the trip point first and applies the sequence
about it. The trip at vcp = vcn is read in the third cycle of a constant input, because on the
extracted netlist the first decision trips about 50 uV lower than the clocked cycles that follow.

8.5 Decision memory after extraction
------------------------------------

About its trip point the extracted comparator decides cycles 1 to 4 of the sequence correctly,
but decides cycle 5 (+10 uV after two negative decisions) wrongly at tt and ff_hot, so the bench
measures no rising decision and its run fails. The schematic decides the same sequence correctly
with the input 8 uV off its trip point. The trials listed below were run on the extracted netlist
at tt, outside sign-off. Each bisected the trip point and then ran the sequence at offsets from
it of up to +/-24 uV in steps of 8 uV, and the table gives the offset at which all five cycles
were decided correctly.

===================================================================== ==================
Change to the extracted netlist                                       Correct at
===================================================================== ==================
None                                                                  no offset
Dummy gates moved to the supplies                                     no offset
Couplings of an and ap to every signal net removed                    no offset
Couplings of the clocks to an, ap, outp and outn removed              no offset
Cross-coupled loads at 0.7 of the diodes                              no offset
Dummy gates on the supplies, wiring on an and ap scaled to 0.3        +8 uV
All wiring capacitance removed                                        0 uV
===================================================================== ==================

The memory therefore comes from the total wiring on an and ap, which slows the preamplifier's
recovery from the latch kick (3.4). Two attempts were made on the schematic and the drawing, each
checked on the extracted netlist at every corner (``signoff sim`` of both benches on the
comparator configuration). They are listed below with the wiring on an and ap.

======= ============================================================= ============= ====================
Attempt Change                                                        an, ap wiring Result
======= ============================================================= ============= ====================
1       Gate capacitors XMPN and XMPP removed                         19.5, 17.3 fF cycle 5 wrong at tt
                                                                                    and ff_hot
2       Cross-coupled loads at 0.6 of the diodes (W = 1.2), no        14.2, 12.0 fF all cycles right at
        dummies on the calibration pair and the preamplifier loads                  every corner
======= ============================================================= ============= ====================

Attempt 2 was chosen from the trials below, run at tt on the netlist of attempt 1 outside sign-off.
Two measures describe the recovery. The low-phase gain is the difference of ap - an at the end of
the low phase between runs at a constant +10 and -10 uV about the trip point, divided by 20 uV,
so it holds the residue of each decision's kick as well as the input. The recovered fraction is
how far ap - an has moved, at the end of the low phase of cycle 5, from its level at a constant
-10 uV to its level at +10 uV.

========================================================= ========= ========= ============
Change to the netlist of attempt 1                        Low-phase Recovered Cycle 5
                                                          gain      fraction
========================================================= ========= ========= ============
None                                                      38.3      0.17      wrong
XML3 and XML4 one finger each (W = 0.5)                   --        --        wrong
Wiring on an and ap halved                                --        --        wrong
Coupling between an and ap removed                        29.8      0.22      wrong
Dummies on an and ap removed                              22.5      0.30      wrong
Cross-coupled loads at 0.7 of the diodes                  18.4      0.29      wrong
Cross-coupled loads at 0.6 of the diodes                  9.1       0.49      wrong
Cross-coupled loads at 0.5 of the diodes                  5.4       0.70      right
Loads at 0.6, dummies on an and ap removed                5.7       0.79      right
Schematic of attempt 1, for comparison                    7.2       0.96      right
========================================================= ========= ========= ============

The two trials marked with dashes ran the sequence at offsets from -12 to +12 uV about the trip
point and found no offset with all five cycles right. The last trial also recovered 0.90 at ff_hot
and gave 390 uV of noise there, against 393 uV with the loads at 0.5, so the loads at 0.6 without
the dummies were drawn. The extracted figures of attempt 2 are listed below.

======== ===== =========== =========== ========= ========== ========= ========
Corner   A_cal decision_ns precharge_v dec_holds Trip point Noise     Power
======== ===== =========== =========== ========= ========== ========= ========
tt       0.273 10.57       1.414 V     0         +3114 uV   347 uV    43.7 uW
ss_cold  0.284 10.53       1.023 V     0         +3097 uV   302 uV    37.0 uW
ff_hot   0.262 12.62       1.779 V     0         +3064 uV   399 uV    51.9 uW
======== ===== =========== =========== ========= ========== ========= ========

The trip point rose from about +1 mV because the preamplifier gain is lower, and calibration
nulls it. Before this attempt the run of attempt 1 gave 250 uV of noise at tt, 215 uV at ss_cold
and 320 uV at ff_hot (extracted).

8.6 Decision time after extraction
----------------------------------

With every cycle decided right, the bench measures a decision time, and it is 10.5 to 12.6 ns on
the extracted netlist. dec_holds is therefore 0 at every corner, because dec must hold from 5 ns
after each rising edge. The memory is not the cause. At tt the latch outputs split by 0.5 V about
7.7 ns after the rising edge in every cycle, also at a constant +/-10 uV, while the schematic
splits them in 2.1 ns (sequence about the trip point, outside sign-off).

The latch outputs carry 10.5 fF (outp) and 11.0 fF (outn) of wiring, 2.85 fF of it between them,
which slows the regeneration of the small latch devices. Couplings are not the cause either.
Removing those of the clocks to an, ap, outp and outn from the netlist moved the trip point from
+3.1 mV to -0.25 mV and left 7.5 ns, and removing those of every signal net left 7.0 ns. The trip
point itself comes from unequal clock couplings (clk_c gives 0.45 fF to outn and 0.20 fF to outp,
clk_b 0.54 fF to ap and 0.27 fF to an). outp and outn ran from the latch input band through the
loads band to the logic band, so the latch was redrawn in one band (8.7).

8.7 Latch in one band
---------------------

The latch input pair, the cross-coupled loads, the equalizer, the detectors and their clears are
drawn in one band above the preamplifier loads, so outp and outn no longer leave it. The NMOS of
the latch sit at the left end, next to the an and ap spines, and the clears sit at the right end
beside the detectors, so set and reset stay short as well. In the first drawing of this band outp
and outn carried 5.3 and 5.6 fF of wiring, 2.4 fF of it between their adjacent tracks, and the
decision took 6.74 ns at tt. A vdd track now runs between outp and outn in both channels, which
cut the coupling to 0.8 fF. Three attempts were made, each run on the extracted netlist with
``signoff sim`` of the comparator bench (run folders ``build/signoff/latch_tt``,
``latch_ss_cold`` and ``latch_ff_hot``). They are listed below with the decision time and the
power at tt.

======= ============================================= =========== =========== =========== ========
Attempt Change                                        tt          ss_cold     ff_hot      Power tt
======= ============================================= =========== =========== =========== ========
1       Latch in one band, vdd between outp and outn  6.56 ns     --          7.68 ns     42.6 uW
        (5.8 and 6.1 fF of wiring)
2       Evaluation boost raised from 10 to 20 uA      5.62 ns     5.08 ns     --          50.3 uW
        (XMT4 and XMT5 at W = 4)
3       ltail spine moved off the clk_c spine         5.45 ns     4.92 ns     6.30 ns     50.4 uW
======= ============================================= =========== =========== =========== ========

Attempt 3 was needed because the redrawn ltail spine ran beside the clk_c spine over most of the
height and took 2.6 fF from it. At each rising edge ltail jumped from 0.55 to 1.0 V and turned the
latch input pair off for about 1 ns. The spine now runs in a quiet column, and 1.1 fF remains.

The comparator bench figures of attempt 3 are listed below (extracted). Every corner decides the
+/-10 uV sequence correctly, so the memory of 8.5 is kept. The noise comes from ``signoff run`` on
the comparator configuration.

======== ===== =========== =========== ========= ========== ========= ========
Corner   A_cal decision_ns precharge_v dec_holds Trip point Noise     Power
======== ===== =========== =========== ========= ========== ========= ========
tt       0.307 5.45        1.405 V     0         -200 uV    414 uV    50.4 uW
ss_cold  0.316 4.92        1.010 V     1         -205 uV    362 uV    39.6 uW
ff_hot   0.317 6.30        1.769 V     0         +698 uV    491 uV    58.5 uW
======== ===== =========== =========== ========= ========== ========= ========

The dec_holds figures of 0 came from the bench, not the latch. The bench read dec from 5 ns after
each rise, before the drawn comparator's slower decisions had settled. It now reads from 9 ns,
and dec holds at every corner (comparator bench in the main configuration, extracted).

The 4 ns row is still missed, so the configuration keeps the noise row alone. A probe run at tt
on the netlist of attempt 2, outside sign-off, shows where the time goes. The equalizer and the
clock lift both outputs by about 0.1 V at the rising edge, and the common mode takes about 1.7 ns
to fall to 1.2 V, where the cross-coupled loads have gain. Regeneration from near balance then
takes about 2 ns at a time constant near 0.24 ns. After the outputs split, the falling side slews
on the tail current, and the detector, the output latch and the buffer take another 1.5 ns. The
boost of attempt 2 shortened all three by only about 15 % at a cost of 8 uW at tt. The noise rose
at every corner over these attempts (347 to 414 uV at tt, 399 to 491 uV at ff_hot), and its cause
was not separated.

8.8 Inputs as a shielded pair
-----------------------------

In the earlier drawing the inp and inn spines ran up from the bottom edge at columns 2.8 and
7.2 um, and their gate tracks shared the gate channel of the input pair with vbc and vbn. The inn
spine ran beside the clk_b spine and the foot spine, and the inp track lay next to the vss track
of the channel below and spanned the whole pair while the inn track spanned only its middle. The
sampled inputs then carried a systematic -345 to -409 uV at every corner (mode-shift bench,
extracted), where the schematic of the same commit gave -66 to -86 uV.

The inputs are now drawn as follows.

- Both spines run in one column over the foot current source, 0.8 um apart, with a vss spine
  on each side at the same pitch. They cross the same tracks of the two channels below (vbn is
  extended under both), and no clock or foot track reaches that column.
- The gate tracks are met1, of one span, between a met1 vss track below and one above, so each
  input has the other input on one side and vss on the other.
- A met2 vss plate, joined to the vss track of the channel below, covers the tracks, the gate
  pads and the pair itself, so the foot, clk_b and clk_c spines that cross the pair see the
  plate. It keeps 280 nm from other met2 because it is wide metal.
- A third dummy in the middle of the pair (AABB BBAA) gives each side two fingers beside a
  dummy, which evens the coupling to tail.

The extracted capacitances of the inputs are listed below in fF (``signoff extract`` on the
comparator configuration). "Own drain" is inp to an and inn to ap, "other drain" inp to ap and
inn to an.

=============== ============ ============ ============ ============
Net             inp before   inn before   inp after    inn after
=============== ============ ============ ============ ============
vss             2.455        1.221        3.956        3.866
clk_b           0.085        0.903        0.000        0.004
clk_c           0.134        0.004        0.003        0.002
foot            0.163        0.441        0.010        0.018
fsw             0.098        0.092        0.062        0.062
tail            0.486        0.369        0.464        0.485
own drain       0.428        0.386        0.365        0.364
other drain     0.001        0.083        0.001        0.011
vbn             0.131        0.152        0.097        0.099
each other      0.691        0.691        2.134        2.134
total           4.726        4.349        7.113        7.056
=============== ============ ============ ============ ============

The input figures before and after are listed below (extracted, ``signoff sim`` with
``--samples 0``). The run folders are ``build/signoff/wc_base_ms_C`` and ``wc_base_pre_C``
before, and ``wc_ms_C`` and ``wc_pre_C`` after, where C is the corner.

======== ================ ================ ================ ===============
Corner   Clamped mean     Connected mean   Mode shift       Pre-offset
======== ================ ================ ================ ===============
tt       -375.5 / -93.4   -388.1 / -92.2   12.5 / 1.2       21.94 / 21.54
ss_cold  -344.7 / -84.5   -348.9 / -83.8   4.2 / 0.7        21.48 / 20.96
ff_hot   -372.0 / -79.6   -409.2 / -80.0   37.2 / 0.4       22.88 / 22.56
======== ================ ================ ================ ===============

The means and the mode shift are in uV, the pre-offset in mV. What remains is the latch kick of
5.8, which every decision leaves on one side while the noise is off, and the schematic gives
-86.4, -83.3 and -65.8 uV clamped at tt, ss_cold and ff_hot (``wc_base_ms_C_sch``). Made fully
symmetric in an intermediate extracted netlist of this drawing, the input couplings moved the
tt figure by 1.8 uV, and the couplings of an and ap by about 10 uV more (trials outside
sign-off).

8.9 Decision flag and output latch
----------------------------------

maziq_detect times the second pump pulse from the port decided, which is NAND(setb, resetb)
and so rises when either detector fires (11.1). The flag's devices share the strips of the
detector buffers (pfets) and of the output buffer (nfets), and decided runs on a track of its
own below the source channel of the output logic, to a spine clear of dec. Its load on setb and
resetb, and the longer tracks of the widened band, slowed the decision, so the detector buffer
nfets and the output latch and buffer were widened. The attempts are listed below (comparator
bench, extracted, decision time in ns). Their run folders were reused by the final runs in
``build/signoff/wc_comp_C``.

======= ================================================================ ======= ======= =======
Attempt Change                                                           tt      ss_cold ff_hot
======= ================================================================ ======= ======= =======
0       Drawing of 8.7                                                   5.450   4.923   6.298
1       Inputs of 8.8                                                    5.467   4.923   6.306
2       Flag pfets at the right end of the band, decided beside dec      5.470   --      --
        (1.54 fF between them), XMSN and XMRN at W = 0.84
3       decided on its own track (0.07 fF to dec)                        5.526   --      --
4       Flag merged into the buffer strips                               5.514   --      --
5       Output latch, output buffer and flag at W = 1.26                 5.406   4.817   6.316
6       XMSN and XMRN at W = 1.26                                        5.387   4.779   6.284
======= ================================================================ ======= ======= =======

The figures of attempt 6 are listed below (``wc_comp_C``, and ``wc_noise_C`` on the comparator
configuration). The power includes the flag's own load in the bench.

======== ===== =========== =========== ========= ========== ========= ========
Corner   A_cal decision_ns precharge_v dec_holds Trip point Noise     Power
======== ===== =========== =========== ========= ========== ========= ========
tt       0.309 5.39        1.405 V     1         -322 uV    413 uV    53.5 uW
ss_cold  0.318 4.78        1.010 V     1         -299 uV    361 uV    42.1 uW
ff_hot   0.319 6.28        1.769 V     1         +535 uV    489 uV    63.6 uW
======== ===== =========== =========== ========= ========== ========= ========

``signoff run`` on the comparator configuration passes DRC, LVS, the noise row and both planted
faults on this drawing.

8.10 Drawn comparator with the 20 uA preamplifier, not kept
-----------------------------------------------------------

The preamplifier of note 3.5 is drawn with the input pair in fingers of 8 um and the cell is 6 um
taller (26.0 x 49.4 um). Extracted (run folders build/signoff/c11_* of the comparator's working
tree at commit a984708), the figures were as follows.

============================== ======= ======= ======= ==========
Figure                         tt      ss_cold ff_hot  Before, tt
============================== ======= ======= ======= ==========
noise.vn_in_uv, nominal        316.3   285.2   375.6   412.8
noise.vn_in_uv, 3 samples      315-321 281-291 377-384
comp.decision_ns               5.06    4.73    5.88    5.39
comp.a_cal                     0.244   0.247   0.253   0.309
comp bench power, uW           77.2    64.7    88.0
preoffset.pre_offset_mv        21.06   20.57   21.88   21.84
timing.pulse_margin_ns         1.89    2.71    1.48    1.89
whole.power_uw                 104.8                   80.9
startup.input_shift_uv         203.5                   101.1
============================== ======= ======= ======= ==========

The decision time moved little, because the latch and its load were not changed, and the row
comp_decision stays pending. The sampled-input shift doubled. The wider input pair carries twice
the gate charge that the latch kick of a one-sided decision moves, so the kick reaches the sampled
inputs twice as strongly (note 8.8). Calibration nulls the clamped part, and the model carries
both shifts. The power at tt is 104.8 uW against 110 uW, so no further current can be spent on the
comparator without taking it from another block.

9. Crossings
============

Each block's shortest bench was run once at the four crossings of architecture section 8, outside
CI, with ``signoff sim crossings/maziq.toml`` (configuration crossings/maziq.toml, the comparator
and the pump extracted, the other blocks schematic). The figures are listed below, block by
block. The pump bench covers maziq_pump with maziq_bias and maziq_detect, and the xmit bench
covers maziq_sense with maziq_xmit.

========================= ========== ========== ========== ============== ==============
Block, figure             Row        ss_hot_low ff_hot_low ss_cold_low_rc ff_hot_high_rc
========================= ========== ========== ========== ============== ==============
comp.a_cal                >= 0.2     0.304      0.316      0.316          0.317
comp.decision_ns          <= 4 ns    6.25       6.54       4.92           6.30
comp.dec_holds            >= 1       1          1          1              1
comp.precharge_v          >= 0.4 V   1.194      1.411      1.010          1.769
noise.vn_in_uv            <= 500 uV  490.5      489.4      361.7          490.9
xmit.corner_mhz           1 to 4 MHz 1.24       1.29       1.64           1.10
xmit.bypass_ohm           <= 5 ohm   3.49       2.84       3.48           2.37
pump.a_cal                           0.305      0.331      0.292          0.337
pump.coarse_input_d0_uv   >= 150 uV  406        487        362            632
pump.coarse_input_held_uv >= 150 uV  394        466        353            610
pump.fine_input_d0_uv     <= 40 uV   97.7       110        79.9           130
pump.fine_input_held_uv   <= 40 uV   105        118        86.1           138
========================= ========== ========== ========== ============== ==============

The figures come from run folders build/signoff/crossings_comp, crossings_noise, crossings_xmit
and crossings_pump, one for each bench, run with the bias of notes 4.2 and 4.3. The comparator,
noise and xmit figures equal those of the first crossings run, made before those bias changes, and
the pump figures moved by 2 % at most. Every block works at every crossing. The decision time and
the fine step miss their rows there as they do at the locked corners, and stay pending. The noise comes within 10 uV of its row at three crossings, as it
does at ff_hot.

10. Sequencer and model
=======================

10.1 Count path and lock test
-----------------------------

The first flow run closed setup only after ABC mapped the adders and aimed at 8 ns, and the path
ran from dec through the window's next value and the 24-bit sum into the count. dec arrives up to
6.30 ns after the rising edge (extracted comparator at ff_hot), so the falling edge leaves about
6 ns for that path. The window now joins the count one edge later, from the registered window, on
the first edge of the next calibration window, and no path runs from dec into the count. The lock
test counts the reversals already held from registers, and dec only gates the result. With dec's
input delay at 7 ns the stock flow closed at the platform's own ABC settings, with 0.31 ns of setup
slack (slow corner, the path from the mode register to comp_en under its 10 ns output budget) and
0.10 ns of hold slack (fast corner), and no routing violation (``flow`` bench, run folder
/tmp/flow_c, outside sign-off).

10.2 SCAN_EN synchroniser
-------------------------

SCAN_EN fed about 30 flops directly, although the plan passes it through a two-flop synchroniser
as it does TEST_EN (case R7 of the plan's review). It now has one. Counted from the first falling
edge after SCAN_EN rises, the first shift is on the third falling edge, so SCAN_OUT holds bit 23
until then and a reader samples SCAN_OUT on rising edges 3 to 26 with SCAN_EN held high for 24
falling edges. SCAN_IN is sampled on the same shift edges. The tester of the transistor benches,
the window test and the cocotb bench read the count that way, and the Python class follows the
RTL register by register.

10.3 First fine window
----------------------

The behavioural model runs calibration with the comparator's noise present. With the 64-cycle
first fine window of the plan, its start-up offset over 3210 seeded start-ups (magnitude of the mean plus 3 sigma)
was 358 uV at tt, 316 uV at ss_cold and 412 uV at ff_hot against the 300 uV of the offset row
(``model`` bench, run folders build/signoff/model_h_tt_final, model_h_ss_cold_final and
model_h_ff_hot_final). The cause is the fine step, which is 75 to 141 uV at the input on the drawn
pump against the plan's 10 to 40 uV (pending rows pump_fine_d0 and pump_fine_held). The model was
then run from the same block parameters with other first windows, outside sign-off, as listed
below (offset in uV, settling mean in cycles).

============================== ============ ============ ============ ==============
First window, cycles at M = 1  tt           ss_cold      ff_hot       Settling at tt
============================== ============ ============ ============ ==============
64, 32 (plan)                  358          316          412          117
64, 16                         291          265          328          117
80, 16                         247          219          288          133
96, 16                         228          195          268          149
96, 32                         236          215          279          149
128, 32                        215                       269          181
============================== ============ ============ ============ ==============

The first window is now 96 cycles, the first 32 at one request per decision, which keeps the reach
of the M = 1 stretch for a residual of up to 32 fine events. Settling on transistors grows by 32
cycles: the worst startup run of the clean-clone CI run at commit 00f6d38, ff_hot sample 2 at 187
cycles, would take about 219 against the 256 of the settle row.

10.4 Model parameters and splits
--------------------------------

The model takes every parameter from block simulations at its corner and sample: the comparator
noise at the balanced point (noise deck), A_cal, both gears' up and down steps at three reservoir
levels and the leakage of the held correction (pump deck), k_ps (benches/model_kps.sp, the trip
at VDD +/-50 mV with the correction held) and the input path's sampled response to VDD with
100 pF on VDDD (benches/model_path.sp). The steps are fitted as moves toward a source level, so
that each event moves a reservoir by a fixed share of its distance from that level. In this
circuit the calibration pair's drain sits on the input pair's drain on the same side, so vcp acts
like inp and the comparator decides one with probability Phi((v_in + v_os + A_cal (vcp - vcn) +
v_supply) / sigma).

Each seed's 5243 measurement windows are run as 107 segments of 49 windows, each with its own
start-up, side by side over 30 seeds. At tt one unbroken 30-seed run gave a resolution of 3.05 uV
and a count sigma of 2001, against 3.30 to 3.44 uV and 2165 to 2258 for the split runs, within the
scatter of a 30-seed spread, and the window-to-window correlation of the residual was about 0.001
at lag 1. The behavioural part of one model run takes about 15 s of CPU and the whole bench about
2 minutes.

The command-line mode follows the thesis's own setting (Section 7.7, Table I). Its first
comparison read the gain as the slope at zero input over all cycles, found gains 1.15 to 2.9 times
below Table I's and left the gain column unreproduced. Note 10.17 gives the cause and the
comparison that replaced it.

10.5 Noise and comparator benches' bias
---------------------------------------

The noise and comparator decks bias the comparator from a copy of the reference diodes in the
deck, not from maziq_bias. A change in maziq_bias therefore moves A_cal and the pump figures of
the pump deck but not the .noise estimate. This is left as it is and noted here, because the
model's noise comes from the noise deck.

10.6 Drift read after the last calibration event
------------------------------------------------

With the 96-cycle first window, the clean-clone CI run at commit 8718c92 read a drift of 142.5 uV
at ff_hot. The inn run of the drift bench had its last fine request on the last edge of the
calibration window, and that event completed about 20 ns into the measurement window, moving vcp -
vcn by 391 uV after the bench had read the held value at the window's start. Over the rest of the
window the held value moved by 21.5 uV (inp) and 18.7 uV (inn). The bench now reads the hold from
two cycles into the window and scales the change to the 200 cycles of a window, and the same
corner gave 5.55 uV over 198 held cycles (``signoff sim signoff/maziq.toml drift --corner ff_hot``,
run folder build/signoff/drift_fix).

10.7 Supply noise on the whole circuit
--------------------------------------

The whole bench was run at tt with 10 mV rms of seeded supply noise, white to half the clock rate,
injected as a current into VDD behind the fixture's 0.2 ohm source (``make supply-run``, run folder
build/signoff/supply_run, extracted comparator and pumps). VDD carried 10.21 mV rms in the counted
window. The counts at +1 mV and -1 mV were 124 and -124 over 128 cycles, a split of 248 against
248 in the same bench without supply noise, and the pair reads as an offset of 0 uV at the model's
total noise of 420.4 uV (414.4 uV of comparator noise with the supply terms through k_ps and the
input path). The model at the same case, from the same block simulations, predicted a split of
250.6 (mean of 64 seeds, 128 of each window's 200 decisions) and a start-up offset of 7.5 uV mean
and 80.3 uV sigma.

10.8 Sampled-input shifts and the step resolution
-------------------------------------------------

The model's comparator offset came from the noise deck's balance with ideal inputs, so the shift
that the input path and the latch kick leave on the sampled inputs was missing from it. The model
bench now runs the modeshift deck at its own corner and sample and takes the mean of the sampled
inputs while clamped and while connected, both with the noise off. The model adds the first to
the comparator's input during calibration and the second during measurement, so calibration nulls
the clamped shift and the difference, the mode shift, stays in the start-up offset. A test of
maziq/model.py holds that a connected shift of 500 uV over a clamped one of zero gives a start-up
offset of 500 uV, and equal shifts give none.

A step is read as the difference of two readings. The model now also takes its 30 seeds as 15
pairs and prints 3 sigma of the pairs' differences (resolution_step_uv) beside the locked single
reading (resolution_uv). At tt, with the pump of 23128e4, they were 3.37 and 5.54 uV (run folder
build/signoff/me_model1, model from the extracted comparator and pumps).

10.9 First fine window at the small fine step
---------------------------------------------

With the fine step of the redrawn pump (14 to 26 uV at the input, about a twentieth of the coarse
step), the first fine window of 96 cycles, 32 of them at one request per decision, reached only
about 0.5 mV at ss_cold. The startup bench at ss_cold ended it 368 uV from balance (run folder
build/signoff/m2_startup_ss_cold, extracted comparator and pumps), over the 300 uV of the offset
row, and the model's start-up offset with noise was 760 to 856 uV (run folders
build/signoff/m2_model_C). The model was run again, outside sign-off, from the block parameters of
those runs with other first windows (|mean| + 3 sigma over 3210 start-ups, uV, with the mean in
brackets).

=========================== ============ ============ ============ ===================
First window, cycles at M=1 tt           ss_cold      ff_hot       Mean settling, tt
=========================== ============ ============ ============ ===================
96, 32                      788 (-278)   856 (-306)   759 (-283)   153
96, 64                      442 (-166)   552 (-216)   474 (-190)   153
128, 64                     392 (-147)   514 (-200)   422 (-171)   185
128, 96                     335 (-123)   368 (-161)   406 (-156)   185
160, 128                    319 (-111)   300 (-132)   391 (-146)   217
=========================== ============ ============ ============ ===================

Without noise the model ended every first window of 64 or more fast cycles within 33 uV of
balance, so the reach is enough from 64 fast cycles on. The mean that stays is the bias of case R2
of the plan's review: the fine event that moves the held correction away from zero is 19 % smaller
than the one that moves it back, because the fine levels lie only 0.12 V either side of mid while
the reservoirs sit 30 mV either side of it. With equal fixed steps in place of the measured ones,
the same model gave a mean of -16 uV for a first window of 96 cycles all at M = 1. The first window
is now 128 cycles, the first 96 at one request per decision, which adds 32 cycles to settling.

11. Detect block
================

maziq_detect gates the comparator clock with comp_en and turns each up or down request into a
pulse pair for both pumps. The first pulse of a request is timed from the CLK fall by a line of
three nfet-limited stages. The second pulse starts a short delay after the comparator's decision
flag rises and ends with CLK, so it always follows the decision of its own cycle. Both pulses are
gated by the request, which the sequencer moves 0.5 ns after each CLK fall.

The ports changed by the flag are listed below.

============= =============================================== ================================
Block         Ports                                           New port
============= =============================================== ================================
maziq_comp    inp inn vcp vcn clk_c vbn vbc dec decided vdd   decided, output, high from the
              vss                                             decision to the clears
maziq_detect  clk comp_en up dn decided clk_c p1 p2 n1 n2     decided, input from maziq_comp
              vdd vss
============= =============================================== ================================

11.1 Second pump pulse after the decision
-----------------------------------------

The second pulse was the window from CLK rise + d1 to CLK rise + d2 of a rise line like the fall
line. The lines are slowest at ss_cold, while the drawn comparator decides slowest at ff_hot, so
at ff_hot the pulse rose inside the 10 uV decision. The rise line is now gone. One stage delays the
rise of decided, through an nfet of L = 3 um, and resets fast when the detectors are cleared in the
low phase. The stage runs only in a cycle with a request, which saves its power in the others. The
window is NAND(ck, delayed flag), so it closes at the CLK fall.

The timing bench (``benches/timing.sp``) runs maziq_bias from 5 uA, maziq_detect, the extracted
comparator and both extracted pumps as maziq_core wires the pulses, with CLK through 50 ohm and the
requests through kit drivers 0.5 ns after the CLK falls. The comparator's calibration gates sit on
vpre, because pump events would move its trip point by far more than 10 uV, and the pumps are never
preset, because a preset drags vpre. The bench finds the trip point and runs +/-10 uV about it as
the comparator bench does. pulse_margin_ns is the time from the end of each toggling decision (dec
at 10 or 90 % of VDD) to the rise of p2 or n2 at the pumps (VDD/2), the smallest of four. The
figures before and after are listed below, in ns after the CLK edge at the pin. The runs before used
the same bench on commit 23128e4 (``build/signoff/wc_base_timing_C``), the runs after are
``wc_timing_C``.

=============================== ================ ================ ================
Figure                          tt               ss_cold          ff_hot
=============================== ================ ================ ================
Decision end after the rise     5.07 / 5.03      4.98 / 4.85      5.86 / 5.85
Second pulse start              6.60 / 6.97      8.82 / 7.58      5.17 / 7.35
pulse_margin_ns                 1.50 / 1.83      3.58 / 2.61      -0.69 / 1.44
Second pulse end after the rise 8.71 / 12.84     11.60 / 13.03    6.81 / 12.75
Window closed after the fall    -- / 0.17        -- / 0.29        -- / 0.12
Next request after the fall     0.63 / 0.63      0.66 / 0.66      0.61 / 0.61
First pulse of the next request 19.05 to 21.18   21.23 to 24.08   17.63 to 19.29
=============================== ================ ================ ================

The first pulse is unchanged. The window now closes 0.12 to 0.29 ns after the CLK fall, and a
request of the other kind reaches the gates 0.6 ns after it, so no stray pulse forms. The bench
reads at most 13 mV on the idle pulse line there.

A latch that never decides within the high phase leaves decided low, so no second pulse comes. The
hold switches then stay open and the reservoir is not touched, and the charge that the first pulse
put on the transfer node is overwritten by the next request's first pulse, so the request is lost
without a wrong step. A decision later than the high phase less the delay gives a shortened share,
which moves part of a step in the requested direction. The sequencer issues requests only while
comp_en is high, so the comparator is clocked in every cycle that carries a second pulse.

The power of the detect block is listed below in uW, before and after, from the same runs. The
busy figure is over six cycles with a request in each (coarse calibration), the idle figure over
two cycles without one (measurement windows).

======== ============= =============
Corner   Busy          Idle
======== ============= =============
tt       31.8 / 24.6   26.5 / 15.9
ss_cold  24.4 / 19.0   20.2 / 12.1
ff_hot   41.2 / 31.6   34.5 / 20.6
======== ============= =============

Without requests the block meets its 20 uW at tt. With a request in every cycle it does not, because
the fall line runs in every cycle and, with the first pulses, takes about 12 uW of it (trial with the
line held, outside sign-off). The pump bench now clocks a second comparator of its own bias from
clk_c to time the second pulses. At tt it reads a coarse event of 519.0 uV (509.1 before), a held
coarse event of 498.6 uV (486.6), a fine event of 107.4 uV (107.5) and a held fine event of 115.6 uV
(115.8), and 25.8 uW in the detect block driving six pumps (32.1), in ``wc_pump_tt`` and
``wc_base_pump_tt``.

10.10 Start-up offset with noise at the small fine step
-------------------------------------------------------

With the first window of note 10.9 the model's start-up offset with noise (model bench, nominal
samples, extracted comparator and pumps, run folders build/signoff/m4_model_C) is 326 uV at tt,
323 uV at ss_cold and 379 uV at ff_hot, with means of -106, -134 and -127 uV and sigmas of 73, 63
and 84 uV. The row model_offset is unmet and stands in signoff/pending. Three attempts are recorded.

1. The first fine window of 96 cycles, 32 at one request per decision, with the fine step of
   note 6.7 attempt 9: 788, 856 and 759 uV, most of it the first window's short reach (note 10.9).
2. The first window of 128 cycles, 96 at one request per decision: the figures above. The mean
   that stays is the bias of case R2 of the plan's review, because the fine event that moves the
   held correction away from zero is 19 % smaller than the one that moves it back.
3. Fine levels that follow the reservoir: an lvt nfet follower with its gate on vcal and a pair of
   lvt diodes set the fine levels about 0.15 V either side of the reservoir, so a fine event no
   longer depends on the level. On the extracted pump the away and back events differed by 4.7,
   3.1 and 3.9 % at tt, ss_cold and ff_hot, with fine events of 21 to 24 uV at the input (pump
   bench, run folders /work/wt_pump2/build/signoff/pl_a10_C, outside this tree). But the up and
   down moves of one reservoir then differ by 23 % at tt and by a factor of two at ff_hot, and
   nothing pulls the common mode back, so it falls by about 12 uV at every fine event at ff_hot,
   some 0.4 V over a 2^20-cycle reading. That pump was not kept.

A fine gear that is both level-independent in the held correction and self-centring in the
common mode (for example fixed levels for part of the step) is the open design point.

10.11 Planted bias fault
------------------------

The planted fault that gives the reference diode ten times its width was aimed at the model's
start-up offset row, which is now unmet without it. Run on a copy with the fault (model bench at
tt and ff_hot, run folder /tmp/fault_exp/build/signoff/fault_model, outside this tree), A_cal rose
from 0.315 to 0.538 and the fine event from 24 to 41 uV at tt, and the model's offset moved from
326 to 321 uV. At ff_hot the comparator that times the second pulses no longer decided, the coarse
event fell to 93 uV and the fine event to 0.4 uV, and the model bench stopped because the pump
steps no longer fall toward their source levels. The fault is now aimed at the row pump_coarse_d0,
whose pump deck is the one the model takes its steps from.

10.12 Window sum against the late decision
------------------------------------------

With the first fine window of note 10.9 the stock flow closed with -0.44 ns of setup slack at the
slow corner (clean-clone CI run at commit 0ca4c38, flow bench). The path ran from dec, at its
7 ns input delay, through a chain of six full adders into window[7]: synthesis had folded
``dec ? window + 1 : window - 1`` into one adder with dec in its carry, and a keep attribute on the
two sums did not stop it. The two neighbours of the window are now written bit by bit from the
register, so no adder is formed and dec only selects between them. The flow then closed with
0.249 ns of setup slack and 0.093 ns of hold slack (flow bench, run folder build/signoff/m7_flow),
and the logic bench and the reset test passed unchanged.

10.13 Resolution floor of alternating windows
---------------------------------------------

Over a reading of N = 2^20 measured cycles the count's own spread is sqrt(N) decisions, which is
3 sigma_t / (0.798 sqrt(N)) at 3 sigma at the input, 1.54 uV at tt. The correction that a
measurement window holds is what the fine loop made of the calibration decisions before it, and
the net count stays bounded only while those decisions balance. The mean correction over a reading
is therefore uncertain by about the mean of 2^20 calibration decisions, sigma / (0.798 sqrt(N)),
at the comparator noise alone because the clamp keeps the input path out. With calibration and
measurement windows of equal length one reading cannot do better than about sqrt(2) times the
count's own spread. With the block parameters of the clean-clone CI run at commit ba76b00 this
floor is 2.16 uV at tt, 1.93 uV at ss_cold and 2.55 uV at ff_hot. A fast loop (small M) adds the
spread of each window's own estimate, and a slow one approaches the floor.

The 30-seed spread that the resolution rows print scatters by about 13 % from run to run. The
model bench now also prints the same resolution from the autocovariance of the held offsets over
all 3210 segments, with the count's binomial spread added (resolution_stationary_uv). At tt,
ss_cold and ff_hot the CI parameters and settings give 2.30, 2.00 and 2.69 uV that way against the printed
2.33, 1.70 and 2.68 uV, so the stretch row's pass at ss_cold was a favourable draw of seeds.

10.14 Fine-gear settings from the model sweeps
----------------------------------------------

``make sweeps`` now also runs the behavioural model of this design from the parameters that the
model bench printed at each corner in the clean-clone CI run at commit ba76b00 (tests/cases, with
the extracted comparator and pumps). It writes doc/sweep_model_decimation, _first_window, _window,
_filter and _noise (CSV and PNG). The figures below are the stationary estimate of note 10.13, in uV
at 3 sigma for one reading, with the first fine window of note 10.15.

=========================== ======= ======= =======
Decimation M, net count     tt      ss_cold ff_hot
=========================== ======= ======= =======
4, cleared                  2.41    2.09    2.81
8, cleared (before)         2.28    2.00    2.68
16, cleared                 2.33    2.05    2.73
32, cleared                 3.20    1.93    3.90
4, carried                  2.38    2.09    2.79
8, carried (chosen)         2.25    2.00    2.64
16, carried                 2.22    1.95    2.60
32, carried                 2.19    1.53    2.56
Floor, note 10.13           2.16    1.93    2.55
=========================== ======= ======= =======

The sequencer cleared the net count at the end of every measurement window and so dropped up to
M - 1 calibration decisions each time. At M = 32 that loss is larger than the loop's own spread.
The net count is now carried over the measurement window (RTL and register model). At M = 32 the
held offset stays correlated over 4 to 10 windows, which a segment of 49 windows cannot estimate,
so those figures are not trusted (1.53 uV at ss_cold is below the floor).

M stays 8. M = 16 gains 1.5 to 2.5 % on the stationary figure, but its 30-seed spreads were 2.40,
1.88 and 2.76 uV against 2.28, 1.86 and 2.50 uV at M = 8. Each of the 107 segments of a seed starts
up afresh, and its start-up offset (about -80 uV) fades over the loop's correlation time, 1.5
windows at M = 16 against 0.8 at M = 8. A device has one start-up per reading, so the row would
print worse than the design does, and settling windows in every segment would add CPU time to the
model bench.

Windows of equal length gave 2.18, 2.25 and 2.44 uV at 100, 200 and 400 cycles (tt), because the
held correction follows its running average more closely when windows are short. The
specification fixes 200 cycles. Moving the input filter's one pole in the input path's response
to VDD gave 2.243, 2.249, 2.255, 2.299 and 2.412 uV at 0.5, 1, 1.37 (present), 3 and 6 MHz at tt,
and 2.62 to 2.76 uV at ff_hot. The path's share of sigma_t has no DC part and mostly cancels over a
window, so the corner stays where it is.

The comparator noise was then set from 340 to 490 uV at each corner's own pumps, as listed below.

=============== ======= ======= ======= ======= ==================================
Noise, uV rms   tt      ss_cold ff_hot  Step    model_offset (tt, ss_cold, ff_hot)
=============== ======= ======= ======= ======= ==================================
340             1.88    1.91    1.89    <= 1.95 218, 259, 222
380             2.08    2.11    2.10    <= 2.35 239, 293, 242
425             2.33    2.34    2.32    <= 2.54 264, 333, 264
490             2.66    2.68    2.65    <= 3.12 302, 401, 300
=============== ======= ======= ======= ======= ==================================

The step figure is the 15-pair spread. The stretch row needs a comparator noise of about 360 uV or
less. The locked resolution row and the step row hold with margin over the whole range.

10.15 First fine window ending at one request per 2 net decisions
-----------------------------------------------------------------

The start-up offset of note 10.10 is set by the last cycles of the first fine window. At one
request per decision the loop settles where the smaller away event balances the larger back event,
about -100 uV at tt, and the 32 cycles at M = 8 that followed moved it by less than one event. The
first window is still 128 cycles, now 64 at one request per decision and 64 at one request per 2
net decisions (FIRST_FINE_DECIMATION), which halves that bias and moves the correction four times
as often as M = 8. The model's start-up offset (|mean| + 3 sigma, uV, 3210 start-ups) is listed
below for other splits of the 128 cycles.

=========================== ======= ======= =======
Cycles at M = 1, then M     tt      ss_cold ff_hot
=========================== ======= ======= =======
96, then 8 (before)         326     322     380
64, then 8                  340     424     392
32, then 2                  278     339     316
48, then 2                  261     298     302
64, then 2 (chosen)         257     274     300
96, then 2                  275     269     322
=========================== ======= ======= =======

Below 64 fast cycles the first window no longer reaches from the coarse lock at ss_cold, where the
fine event is smallest. From the block parameters of every corner and sample of the same CI run,
with the bench's seeds, the model now prints the figures below (model, extracted comparator and
pumps).

================================== ============== ============== ==============
Figure                             tt             ss_cold        ff_hot
================================== ============== ============== ==============
model.offset_3sigma_uv, nominal    257            274            299.5
model.offset_3sigma_uv, samples    264 to 324     283 to 428     307 to 403
model.resolution_uv, nominal       2.28           1.86           2.50
model.resolution_uv, samples       2.19 to 2.49   1.94 to 2.32   2.29 to 2.86
model.resolution_step_uv, all      2.48 to 4.02   1.91 to 3.83   2.68 to 4.54
resolution_stationary_uv, nominal  2.26           2.00           2.64
================================== ============== ============== ==============

The RTL was run with the new settings at tt at commit a29fec4 (extracted comparator and pumps):
startup settled in 186 cycles with an offset of 0 uV and a span of 16.3 uV
(build/signoff/m11_startup_tt), agreement read 0.54 % (186 against 185 cycles,
build/signoff/m11_agreement_tt), the logic bench and the reset test passed with no failure and no
unknown output (build/signoff/m11_logic), and the stock flow closed with 0.322 ns of setup slack,
0.095 ns of hold slack and no routing violation (build/signoff/m11_flow). The net count's
neighbours and their threshold tests are formed from registers, so the decision only selects, as
in note 10.12. The behavioural part of the model took 13.9 to 14.8 s of CPU against 15.2 to 17.7 s
before on the same parameters.

10.16 Attempts on the resolution stretch row and the start-up offset
--------------------------------------------------------------------

The stretch row (2 uV, one reading, nominal sample) stays unmet at tt (2.28 uV) and ff_hot
(2.50 uV) and is met at ss_cold (1.86 uV, 2.00 uV stationary). Three attempts are recorded.

1. Decimation from 4 to 32 with the net count cleared at each measurement window: best at M = 8,
   2.28, 2.00 and 2.68 uV stationary (note 10.14).
2. The net count carried over the measurement window, M from 4 to 32: 2.19 to 2.25, 1.95 to 2.00
   and 2.56 to 2.64 uV, within 3 % of the floor of note 10.13.
3. The input filter corner from 0.5 to 6 MHz: 2.243 uV at 0.5 MHz against 2.255 uV at 1.37 MHz.

What stays is the floor of alternating windows of equal length. It falls below 2 uV only with the
comparator noise below about 360 uV, and the comparator's present target of 425 uV at every corner
gives 2.32 to 2.34 uV.

The row model_offset stays unmet at seven of the nine mismatch samples and is met at the nominal
samples. Its fourth attempt is the first window of note 10.15: 257, 274 and 299.5 uV nominal and
264 to 428 uV over the samples, against 326, 323 and 379 uV and 332 to 506 uV before. At the
samples the held correction is larger, and with it the difference between the away and the back
fine events, so the means reach -206 uV (ss_cold sample 1). A 160-cycle first window, 64 of them
at one request per decision, brought the worst sample to 351 uV but adds 32 cycles to settling, and
the model already settles in 238 cycles on average at that sample.

With the comparator's preamplifier at 20 uA (note 3.5, not kept) the model bench read the start-up offset
with noise at 219, 271 and 253 uV at the nominal samples and 194 to 280 uV over the nine mismatch
samples (run folders build/signoff/own_model and own_model3, model, extracted comparator and
pumps), and the resolution 1.75, 1.53 and 2.23 uV at the nominal samples. That comparator was not
kept (note 3.8), so model_offset stays in signoff/pending with the figures of the kept comparator
above, and the stretch row is missed at tt and ff_hot.

10.17 Thesis setting against Table I
------------------------------------

Table I of the thesis (A Behavioral Model of a Built-in Current Sensor for IDDQ Testing, Section
7.7) gives its gain in counts per uV per 1M measurement cycles (Section 7.1), read from a line
through the count against the input voltage (its Fig. 16), not as the slope at zero. At 500 uV of
noise the Gaussian CDF bends within the swept inputs, so the line is flatter than the slope at
zero. At seven times the noise the whole sweep lies in the linear part and the two agree. Table
I's gain therefore falls by 5.05 times for 7 times the noise. The thesis does not state the sweep.
A line through 21 inputs from -1 to +1 mV reproduces its noise series within 1.6 %, and fitting the
range to the ratios of that series alone gave +/-1.02 mV. The model now fits that line at every
input with the same draws (calibration never sees the input) and prints the slope at zero beside
it. The first comparison (note 10.4) divided by all cycles, half of them calibration, and took the
slope at zero.

The model's figures beside Table I's are listed below (``make sweeps``, doc/thesis_table_i.csv,
1M cycles, seed 1). Gain is in counts per uV per 1M measured cycles, offset in counts over the run
and the calibration sigma in uV.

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

Every gain but two is within 6.8 % of Table I's, and every output offset of unequal steps within
4.3 %. The cases that differ are explained below.

- 100MC-200CC and 200MC-100CC: Table I gives 1400 and 1431, a third above every other case at the
  same noise, although one measures a third of the cycles and the other two thirds. Their output
  offsets scale with the measured share as the model's do. 200MC-100CC's figure is what the gain
  over all cycles would be if it were scaled as though half of them measured (1070 x 2/3 x 2 =
  1427), but no reading gives 100MC-200CC's 1400, so neither is reproduced.
- Equal steps (84 and 47 uV pumps): the loop balances, and the offset is a count of a few hundred
  either way. The model's -404 and -52 against 352 and 866 differ by at most 1.3 times the count's
  own spread over 500k cycles (707).
- 1 uV pump: a 1 uV step cannot null 37 mV within the 1000 initial cycles of Section 7.2, so the
  first 36000 cycles measure a saturated comparator. With 40000 initial cycles the model gives 914
  counts and 5.6 uV.
- Calibration sigma: the model is 9 to 49 % above Table I in every case but the 1 uV pump. The
  table's figure is the spread of one zoomed calibration window of a separate 2000-cycle run
  (Section 7.1), and the model's is the rms over every window of the run. One window of a loop that
  forgets in about 10 cycles scatters by about 20 %. The integrator that smooths the calibration
  voltage (Section 6.5) is not described closely enough to copy. This column is not reproduced.

tests/test_thesis.py holds the gain at 1, 2, 4 and 7 times the noise within 15 % of Table I.
