preoffset bench: MAZIQ core with the threshold shift on the comparator's inp side, slow drop ramp
* ------------------------------------------------------------------------------
* preoffset.sp : comparator offset at the start of calibration
* ------------------------------------------------------------------------------

* Run by benches/transient.py, which fills in the $ names.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/maziq_core.spice

* ==============================================================================
* Supplies
* ==============================================================================
vvdd   vdd_src 0    {vdd}
rvdd   vdd_src vdd  0.2
vlogic vddl    0    {vdd}
iref   vdd     iref 5u

* ==============================================================================
* Sensed domain
* ==============================================================================
* The domain draws 1 mA (10 mV) for four cycles and ramps to 20 mV in 40
* cycles. The ramp then slows to 20 uV a cycle up to 22.5 mV, across the 21 mV
* shift, so the reading resolves the small native offset, and finishes at
* 32 mV in 50 cycles.
cdomain vddd 0 100p
idomain vddd 0 pwl(0 1m 100n 1m 1.1u 2m 4.225u 2.25m 5.475u 3.2m)

* ==============================================================================
* Clock
* ==============================================================================
vclk   clk_src 0   pulse(0 {vdd} 0 100p 100p 12.4n 25n)
rclk   clk_src clk 50

* ==============================================================================
* Static controls
* ==============================================================================
* Measurement mode with the reservoirs held at vpre and no pump pulses.
vtest_en test_en_r 0 {vdd}
vcal     cal_r     0 0
vgear    gear_r    0 0
vup      up_r      0 0
vdn      dn_r      0 0
vcomp_en comp_en_r 0 {vdd}
vpre     pre_r     0 {vdd}

.include $ROOT/benches/drivers.inc

xbte   test_en_r test_en vddl 0 seqbuf
xbcal  cal_r     cal     vddl 0 seqbuf
xbcaln cal       cal_n   vddl 0 seqinv
xbgear gear_r    gear    vddl 0 seqbuf
xbup   up_r      up      vddl 0 seqbuf
xbdn   dn_r      dn      vddl 0 seqbuf
xbce   comp_en_r comp_en vddl 0 seqbuf
xbpre  pre_r     pre     vddl 0 seqbuf

* ==============================================================================
* Core
* ==============================================================================
xcore  vdd 0 vddd iref clk test_en cal cal_n gear up dn comp_en pre dec maziq_core
cdec   dec 0 5f

.control
set num_threads=1
save v(dec) v(xcore.inp) v(xcore.inn)

* threshold shift on every finger of the inp side, added to its corner and
* mismatch shift
$SHIFT

* dec is read against 0.8 V, under half of the lowest supply
let dec_threshold = 0.8
let period = 25n
let ramp_start = 100n
tran 0.1n 5.475u 0 0.5n

* first high decision
* dec is high when inp is above inn, and the shift on xmi1 holds it low until
* inp - inn passes the offset. The search is done on the vectors rather than
* with meas. A run without a flip inside the ramp prints no figure, so it
* fails rather than passing on a bound.
let high = (v(dec) gt dec_threshold) and (time gt ramp_start)
let first_high = vecmin(time*high + (1 - high))
let edge = period*floor(first_high/period)
let flipped = (first_high lt 1m) and (edge - period/2 gt ramp_start)

* input at the comparator
* The drop is read at inp and inn, past the filter, so the filter lag (about
* 0.1 mV on the slow ramp) needs no correction. The reading is taken half a
* cycle before the first high decision, midway between it and the last low one.
let vin = v(xcore.inp) - v(xcore.inn)
let read_at = edge - period/2
if flipped
  meas tran vin_flip find vin at=$&read_at
  let pre_offset_mv = 1000*vin_flip
  echo "first high decision at $&first_high s, edge $&edge s"
  echo "pre_offset_mv = $&pre_offset_mv"
else
  echo "no decision flip inside the ramp, so no figure"
end

* decisions after the flip
let low_after = (v(dec) lt dec_threshold) and (time gt edge + period)
if vecmax(low_after) gt 0
  echo "dec fell again after the first high decision"
end
.endc

.end
