whole bench: MAZIQ core and sequencer from reset, +1 mV and -1 mV counts
* ------------------------------------------------------------------------------
* whole.sp : whole-circuit transistor bench with the sequencer in d_cosim
* ------------------------------------------------------------------------------

* Run by benches/transient.py, which fills in the $ names.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/maziq_core.spice
.include $SIGNOFF_DIR/injection.inc

* 100 uA into the domain gives +1 mV across the 10 ohm element
.param idomain = 100u
.include $ROOT/benches/fixture.inc

aseq   [clk_d dec_d] [test_en_d cal_d gear_d up_d dn_d comp_en_d pre_d done_d negative_d meter_d counting_d finished_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$SEQUENCER"] delay=100p

.control
set num_threads=1
* ngspice cuts the truncation tolerance trtol from 7 to 1 when a circuit holds
* XSPICE devices. At 3 a coarse event stays within 1 % and a fine event within
* 4 % of a run at reltol=1e-4, in 0.6 of the time (design note 5.12).
set xtrtol=3
save v(vdd) v(clk) v(dec) v(meter) v(counting) v(finished) i(vvdd) i(vdomain) v(xcore.inp) v(xcore.inn)
stop when v(finished) gt 0.9
tran 0.1n $TSTOP 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata $SIGNOFF_DIR/whole.dat v(vdd) v(clk) v(dec) v(meter) v(counting) v(finished) i(vvdd) i(vdomain) v(xcore.inp) v(xcore.inn)
.endc

.end
