whole bench: MAZIQ core and sequencer from reset, +1 mV and -1 mV counts
* ------------------------------------------------------------------------------
* whole.sp : whole-circuit transistor bench with the sequencer in d_cosim
* ------------------------------------------------------------------------------

* Run by benches/transient.py, which fills in the $ names.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/maziq_core.spice
.include $SIGNOFF_DIR/injection.inc

* Device bypass skips the evaluation of a device whose terminals barely
* moved. The counts at +/-1 mV do not need the microvolt decisions that the
* startup bench does, so this bench takes the speed.
.options bypass=1

* 100 uA into the domain gives +1 mV across the 10 ohm element
.param idomain = 100u
.include $ROOT/benches/fixture.inc

aseq   [clk_d dec_d] [test_en_d cal_d gear_d up_d dn_d comp_en_d pre_d done_d negative_d meter_d counting_d finished_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$SEQUENCER"] delay=100p

.control
set num_threads=1
save v(meter) v(counting) v(finished) i(vvdd) i(vdomain) v(xcore.inp) v(xcore.inn)
stop when v(finished) gt 0.9
tran 0.1n $TSTOP 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata $SIGNOFF_DIR/whole.dat v(meter) v(counting) v(finished) i(vvdd) i(vdomain) v(xcore.inp) v(xcore.inn)
.endc

.end
