* ------------------------------------------------------------------------------
* maziq_sense.spice : 10 ohm poly sense element with bypass
* ------------------------------------------------------------------------------

.subckt maziq_sense vdd vddd sp sn byp_n

* ------------------------------------------------------------------------------
* Sense element
* ------------------------------------------------------------------------------

* 0.207 square of 48.2 ohm/sq poly gives 10.0 ohm at tt. The 24 um width carries
* mA of domain current and keeps the contact heads a small part of the value.
XRSENSE  vdd  vddd  sky130_fd_pr__res_generic_po  w=24  l=4.97

* ------------------------------------------------------------------------------
* Kelvin taps
* ------------------------------------------------------------------------------

* The taps leave the poly contacts on their own metal1 lines and carry only the
* comparator's gate current, so their resistance adds no error to the drop.
RTAPP    vdd   sp  sky130_fd_pr__res_generic_m1  w=0.5  l=10  $ 2.7 ohm tap line, no current
RTAPN    vddd  sn  sky130_fd_pr__res_generic_m1  w=0.5  l=10  $ 2.7 ohm tap line, no current

* ------------------------------------------------------------------------------
* Bypass
* ------------------------------------------------------------------------------

* Four equal blocks of 60 fingers of 5 um, 1200 um in all, give 3.4 ohm at
* ss_cold (limit 5 ohm) with margin for the rail metal of the layout.
XBYP1  vddd  byp_n  vdd  vdd  sky130_fd_pr__pfet_01v8  w=300  l=0.15  nf=60  ad=43.5  as=44.95  pd=317.4  ps=327.98  $ quarter of the bypass
XBYP2  vddd  byp_n  vdd  vdd  sky130_fd_pr__pfet_01v8  w=300  l=0.15  nf=60  ad=43.5  as=44.95  pd=317.4  ps=327.98  $ quarter of the bypass
XBYP3  vddd  byp_n  vdd  vdd  sky130_fd_pr__pfet_01v8  w=300  l=0.15  nf=60  ad=43.5  as=44.95  pd=317.4  ps=327.98  $ quarter of the bypass
XBYP4  vddd  byp_n  vdd  vdd  sky130_fd_pr__pfet_01v8  w=300  l=0.15  nf=60  ad=43.5  as=44.95  pd=317.4  ps=327.98  $ quarter of the bypass

.ends maziq_sense
