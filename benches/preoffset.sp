preoffset bench: MAZIQ core with a 20 mV shift on the comparator's inp device, slow drop ramp
* ------------------------------------------------------------------------------
* preoffset.sp : comparator offset at the start of calibration
* ------------------------------------------------------------------------------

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
* The domain draws 1 mA (10 mV) for four cycles and ramps to 19 mV in 40
* cycles. The ramp then slows to 20 uV a cycle up to 21 mV, where the flip is
* expected, so the reading resolves the small native offset, and finishes at
* 32 mV in 50 cycles.
cdomain vddd 0 100p
idomain vddd 0 pwl(0 1m 100n 1m 1.1u 1.9m 3.6u 2.1m 4.85u 3.2m)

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

.subckt seqbuf in out vddl vss
xp1 mid in  vddl vddl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn1 mid in  vss  vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9
xp2 out mid vddl vddl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn2 out mid vss  vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9
.ends seqbuf

.subckt seqinv in out vddl vss
xp1 out in vddl vddl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn1 out in vss  vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9
.ends seqinv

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

* threshold shift on xmi1
* delvto already holds the corner shift and any mismatch draw, so the 20 mV
* is added to it rather than written over it.
let delvto_base = @m.xcore.xcomp.xmi1.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xcore.xcomp.xmi1.msky130_fd_pr__nfet_01v8[delvto] = $&delvto_base + 0.02
let delvto_shifted = @m.xcore.xcomp.xmi1.msky130_fd_pr__nfet_01v8[delvto]
echo "xmi1 delvto $&delvto_base V, shifted to $&delvto_shifted V"

* dec is read against 0.8 V, under half of the lowest supply
let dec_threshold = 0.8
let period = 25n
let ramp_start = 100n
tran 0.1n 4.85u 0 0.5n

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
