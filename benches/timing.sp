timing bench: second pump pulse against the comparator's 10 uV decision
* ------------------------------------------------------------------------------
* timing.sp : pump pulse timing against the comparator decision
* ------------------------------------------------------------------------------

.include benches/drivers.inc

* ==============================================================================
* Supplies and bias
* ==============================================================================

* The detect block has a supply of its own for its power.
Vdd    vdd    0      {vdd}
Vdet   vdd    vdd_d  0
Vlog   vddl   0      {vdd}
Iref   vdd    iref   5u

XBIAS  iref   en     pre    vbn    vbc    vpre   vdd 0 maziq_bias

* ==============================================================================
* Clock, 40 MHz, first rise at 1 ns
* ==============================================================================

Vclk   clk_s  0      pulse(0 {vdd} 1n 100p 100p 12.4n 25n)
Rclk   clk_s  clk    50

* ==============================================================================
* Sequencer outputs
* ==============================================================================

* Requests move 0.5 ns after a CLK fall, as the sequencer's do. Cycles 3 to
* 9 each carry one (up, dn, up, dn, dn, up, dn), so p2 is read after the
* falling decision of cycle 3 and the rising one of cycle 5, and n2 after
* those of cycles 7 and 9. A request of the other kind rises as each pulse
* window closes, except after cycle 6.
Ven    en_r   0      {vdd}
Vpre   pre_r  0      0
Vgear  gear_r 0      {vdd}
Vup    up_r   0      pwl(0 0 64n 0 64.2n {vdd} 89n {vdd} 89.2n 0 114n 0 114.2n {vdd} 139n {vdd} 139.2n 0
+                      189n 0 189.2n {vdd} 214n {vdd} 214.2n 0)
Vdn    dn_r   0      pwl(0 0 89n 0 89.2n {vdd} 114n {vdd} 114.2n 0 139n 0 139.2n {vdd} 189n {vdd} 189.2n 0
+                      214n 0 214.2n {vdd} 239n {vdd} 239.2n 0)
XBEN   en_r   en     vddl 0 seqbuf
XBCE   en_r   comp_en vddl 0 seqbuf
XBPRE  pre_r  pre    vddl 0 seqbuf
XBGEAR gear_r gear   vddl 0 seqbuf
XBUP   up_r   up     vddl 0 seqbuf
XBDN   dn_r   dn     vddl 0 seqbuf

* ==============================================================================
* Comparator inputs
* ==============================================================================

* Differential input is 0 in cycle 0 (used by the trip search), then +10,
* +10, -10, -10, +10, +10, -10, -10, +10 uV in cycles 1 to 9, changed in
* each low phase. Vtrip adds half of a static input, the trip point. The
* calibration pair sits at vpre on both sides, because pump events on the
* comparator would move it by far more than 10 uV. The pumps are loads on the
* pulses and are never preset, since a preset of their reservoirs drags vpre
* and with it the trip point.
Vcm    mid    0      {vdd}
Vstim  stim0  0      pwl(0 0 18n 0 19n 5u 68n 5u 69n -5u 118n -5u 119n 5u 168n 5u 169n -5u 218n -5u 219n 5u)
Vtrip  stim   stim0  0
Einp   inp    mid    stim 0 1
Einn   inn    mid    stim 0 -1

* ==============================================================================
* Detect block, comparator and pumps
* ==============================================================================

XDET   clk comp_en up dn decided clk_c p1 p2 n1 n2 vdd_d 0 maziq_detect
XCMP   inp inn vpre vpre clk_c vbn vbc dec decided vdd 0 maziq_comp
XPUMPP vcp p1 p2 n1 n2 gear pre vpre vdd 0 maziq_pump
XPUMPN vcn n1 n2 p1 p2 gear pre vpre vdd 0 maziq_pump

* wire loads of the core
CWCLKC clk_c  0      8f
CWDEC  dec    0      9f
CWFLAG decided 0     4f
CWP1   p1     0      10f
CWP2   p2     0      10f
CWN1   n1     0      10f
CWN2   n2     0      10f

* The trip search resolves a few microvolts, as in the comparator bench.
.options reltol=1e-4

.csparam vdd={vdd}

.control
set num_threads=1
save v(clk) v(clk_c) v(dec) v(p1) v(p2) v(n2) v(up) v(dn) v(xdet.w2) v(xcmp.outp) v(xcmp.outn) i(vdet)

* ==============================================================================
* Trip search
* ==============================================================================

* Bisection of the static input that balances the comparator, read from the
* latch outputs at the end of the third high phase of a constant input. The
* drawn comparator's own trip lies within 2 mV at every corner, so a range
* of +/-10 mV in 14 steps resolves it to 1.2 uV.
setplot const
let lo = -0.01
let hi = 0.01
let midv = 0
let step = 0
alter vstim pwl = [ 0 0 1 0 ]
while step < 14
  let midv = (lo + hi)/2
  alter vtrip dc = const.midv/2
  tran 20p 62n 0 20p
  let last = length(v(xcmp.outp)) - 1
  let dd = v(xcmp.outp)[last] - v(xcmp.outn)[last]
  if dd > 0
    let const.hi = const.midv
  else
    let const.lo = const.midv
  end
  destroy $curplot
  setplot const
  let step = step + 1
end
let trip = (lo + hi)/2
let offset_uv = 1e6*trip
echo "offset_uv = $&offset_uv"

* ==============================================================================
* Clocked run, cycles 0 to 9
* ==============================================================================

alter vtrip dc = const.trip/2
alter vstim pwl = [ 0 0 18n 0 19n 5u 68n 5u 69n -5u 118n -5u 119n 5u 168n 5u 169n -5u 218n -5u 219n 5u ]
tran 20p 240n 0 20p

let half = vdd/2
let dec_hi = 0.9*vdd
let dec_lo = 0.1*vdd

* end of each toggling decision, as the comparator bench reads it
meas tran dec3 when v(dec)=dec_lo fall=1 td=76n
meas tran dec5 when v(dec)=dec_hi rise=1 td=126n
meas tran dec7 when v(dec)=dec_lo fall=1 td=176n
meas tran dec9 when v(dec)=dec_hi rise=1 td=226n

* second pulses at the pumps
meas tran p2_3 when v(p2)=half rise=1 td=76n
meas tran p2_5 when v(p2)=half rise=1 td=126n
meas tran n2_7 when v(n2)=half rise=1 td=176n
meas tran n2_9 when v(n2)=half rise=1 td=226n

* CLK edges at the pin
meas tran rise3 when v(clk)=half rise=4
meas tran rise7 when v(clk)=half rise=8
meas tran rise2 when v(clk)=half rise=3
meas tran fall3 when v(clk)=half fall=4

* end of the pulse window of cycle 3 and the dn request after the same fall
meas tran w2_end when v(xdet.w2)=half fall=1 td=76n
meas tran dn_move when v(dn)=half rise=1 td=76n
meas tran p2_end when v(p2)=half fall=1 td=76n

* first pulse of the request issued at the fall of cycle 2
meas tran p1_start when v(p1)=half rise=1 td=63n
meas tran p1_end when v(p1)=half fall=1 td=63n

* stray pulses where a request rises as a window closes
meas tran n2_stray3 max v(n2) from=88n to=94n
meas tran p2_stray4 max v(p2) from=113n to=119n
meas tran n2_stray5 max v(n2) from=138n to=144n
meas tran p2_stray7 max v(p2) from=188n to=194n
meas tran n2_stray8 max v(n2) from=213n to=219n

* over six cycles with a request in every one, and over two without
meas tran i_det avg i(vdet) from=76.05n to=226.05n
meas tran i_idle avg i(vdet) from=1.05n to=51.05n

let p2_fall_ns = 1e9*(p2_3 - dec3)
let p2_rise_ns = 1e9*(p2_5 - dec5)
let n2_fall_ns = 1e9*(n2_7 - dec7)
let n2_rise_ns = 1e9*(n2_9 - dec9)
let pulse_margin_ns = min(min(p2_fall_ns, p2_rise_ns), min(n2_fall_ns, n2_rise_ns))

* decision end and pulse start after the CLK rise, the later decision and the
* earlier pulse
let decision_end_ns = 1e9*max(dec3 - rise3, dec7 - rise7)
let pulse_start_ns = 1e9*min(p2_3 - rise3, n2_7 - rise7)
let pulse_end_ns = 1e9*(p2_end - fall3)
let window_close_ns = 1e9*(w2_end - fall3)
let request_move_ns = 1e9*(dn_move - fall3)
let first_pulse_ns = 1e9*(p1_start - rise2)
let first_pulse_end_ns = 1e9*(p1_end - rise2)
let stray_pulse_v = max(max(max(n2_stray3, p2_stray4), max(n2_stray5, p2_stray7)), n2_stray8)
let detect_power_uw = 1e6*vdd*i_det
let detect_idle_power_uw = 1e6*vdd*i_idle

echo "margin_p2_fall_ns = $&p2_fall_ns"
echo "margin_p2_rise_ns = $&p2_rise_ns"
echo "margin_n2_fall_ns = $&n2_fall_ns"
echo "margin_n2_rise_ns = $&n2_rise_ns"
echo "pulse_margin_ns = $&pulse_margin_ns"
echo "decision_end_ns = $&decision_end_ns"
echo "pulse_start_ns = $&pulse_start_ns"
echo "pulse_end_ns = $&pulse_end_ns"
echo "window_close_ns = $&window_close_ns"
echo "request_move_ns = $&request_move_ns"
echo "first_pulse_ns = $&first_pulse_ns"
echo "first_pulse_end_ns = $&first_pulse_end_ns"
echo "stray_pulse_v = $&stray_pulse_v"
echo "detect_power_uw = $&detect_power_uw"
echo "detect_idle_power_uw = $&detect_idle_power_uw"
.endc

.end
