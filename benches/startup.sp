startup bench: core and sequencer from TEST_EN low with the 20 mV pre-offset
* ------------------------------------------------------------------------------
* startup.sp : start-up calibration and first-window count
* ------------------------------------------------------------------------------

* Run by benches/transient.py, which fills in the $ names.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/maziq_core.spice
.include $SIGNOFF_DIR/injection.inc

.param idomain = 0
.include $ROOT/benches/fixture.inc

aseq   [clk_d dec_d] [test_en_d cal_d gear_d up_d dn_d comp_en_d pre_d done_d negative_d meter_d counting_d finished_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$SEQUENCER"] delay=100p

.control
set num_threads=1
* ngspice cuts the truncation tolerance trtol from 7 to 1 when a circuit holds
* XSPICE devices. At 3 a coarse event stays within 1 % and a fine event within
* 4 % of a run at reltol=1e-4, in 0.6 of the time (design note 5.12).
set xtrtol=3
save v(clk) v(pre) v(cal) v(gear) v(done) v(counting) v(finished) v(dec) v(xcore.inp) v(xcore.inn) v(xcore.vcp) v(xcore.vcn) v(xcore.vpre)

* pre-offset, added to each input finger's own corner and mismatch shift
$SHIFT

stop when v(finished) gt 0.9
tran 0.1n $TSTOP 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata $SIGNOFF_DIR/startup.dat v(clk) v(pre) v(cal) v(gear) v(done) v(counting) v(finished) v(dec) v(xcore.inp) v(xcore.inn) v(xcore.vcp) v(xcore.vcn) v(xcore.vpre)
.endc

.end
