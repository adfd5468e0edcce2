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

3.3 Noise at ff_hot
-------------------

The first comparator gave 440 uV rms at tt and 610 uV at ff_hot. At ff_hot the lvt loads are
close to zero threshold and strongly inverted, so their noise rivals the input pair's, and the
preamplifier pole near 200 MHz set a wide noise bandwidth. The input pair was widened to
W = 16, the cross-coupled loads were raised to 0.8 of the diodes, and a gate capacitor
(nfet_01v8, W = 1.2, L = 1) was placed on an and on ap. The bench now gives 349 uV at tt,
312 uV at ss_cold and 449 uV at ff_hot.

3.4 Preamplifier memory
-----------------------

Trials with larger gate capacitors, or with a smaller calibration current, decided the +/-10 uV
sequence wrongly at ff_hot after each change of sign once the low-phase preamplifier pole fell
below about 85 MHz. The latch kicks an and ap through the gates of XML3 and XML4 as it regenerates,
and a slow preamplifier does not settle the kick within the low phase. The gate capacitors are
therefore limited to W = 1.2 (a pole near 100 MHz at ff_hot), and XML3 and XML4 are W = 1.
A trial with these preamplifier sizes also decided a +/-5 uV sequence correctly at ff_hot.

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
