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
