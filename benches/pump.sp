maziq pump bench: steps per event at the held correction, calibration gain, span and hold drift
* ------------------------------------------------------------------------------
* pump.sp : pump steps, calibration gain, span and hold drift
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies, one per block for power
* ==============================================================================
Vsup   vdd    0      {vdd}
Vbias  vdd    vdd_b  0
Vdet   vdd    vdd_d  0
Vpmp   vdd    vdd_p  0
Vcmp   vdd    vdd_c  0
Vref   vdd    ref_in 0
Iref   ref_in iref   5u

* ==============================================================================
* Input drivers
* ==============================================================================
.subckt drive in out vdd vss
XP1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
XN1 mid in  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
.ends drive

* ==============================================================================
* Sequence
* ==============================================================================
* CLK rises at multiples of 25 ns. Requests move 0.5 ns after a CLK fall, as
* the sequencer's do. Preset for 8 cycles, one idle cycle, 8 up requests, one
* idle cycle, 8 down requests and four idle cycles, after which the clock
* stops for a hold of 200 cycles. Each reservoir is sampled in the idle
* cycles, so every group is read whole.
Vclk   clk_p  0      pulse(0 {vdd} 0 0.1n 0.1n 12.4n 25n)
Vcgate clk_g  0      pwl(0 1 785n 1 785.1n 0)
Bclk   clk_s  0      V = v(clk_p)*v(clk_g)
Vpre   pre_s  0      pwl(0 {vdd} 188n {vdd} 188.1n 0)
Vup    up_s   0      pwl(0 0 238n 0 238.1n {vdd} 438n {vdd} 438.1n 0)
Vdn    dn_s   0      pwl(0 0 463n 0 463.1n {vdd} 663n {vdd} 663.1n 0)
Ven    en_s   0      {vdd}
Rclk   clk_s  clk_r  100
Rpre   pre_s  pre_r  100
Rup    up_s   up_r   100
Rdn    dn_s   dn_r   100
XDCK   clk_r  clk    vdd 0 drive
XDPR   pre_r  pre    vdd 0 drive
XDUP   up_r   up     vdd 0 drive
XDDN   dn_r   dn     vdd 0 drive
XDEN   en_s   en     vdd 0 drive

* ==============================================================================
* Bias and pulses
* ==============================================================================
XBIAS  iref   en     pre    vbn    vbc    vpre   vdd_b  0 maziq_bias
XDET   clk    en     up     dn     decided clk_c p1 p2 n1 n2 vdd_d 0 maziq_detect
CCLKC  clk_c  0      8f

* The second pulses follow a comparator on clk_c, which a calibration
* imbalance makes decide in every cycle. It has a bias block of its own, so
* its kicks stay off the bias of the calibration gain comparator.
Vtref  vdd    tref   0
Itref  tref   tiref  5u
XTBIAS tiref  en     0      tvbn   tvbc   tvpre  vdd_c 0 maziq_bias
Vtcp   tcp    0      0.95
Vtcn   tcn    0      0.85
XCMT   vdd vdd tcp tcn clk_c tvbn tvbc tdec decided vdd_c 0 maziq_comp
CTDEC  tdec   0      5f
CDECD  decided 0     4f

* ==============================================================================
* Pumps
* ==============================================================================
* The middle pumps preset to vpre. The others preset half the held correction
* above and below it, where the control block sets Vphi and Vplo.
Vphi   pre_hi 0      0.9
Vplo   pre_lo 0      0.9

* coarse gear
XPCM   vcm    p1 p2 n1 n2 vdd_p pre vpre    vdd_p 0 maziq_pump
XPCH   vch    p1 p2 n1 n2 vdd_p pre pre_hi  vdd_p 0 maziq_pump
XPCL   vcl    p1 p2 n1 n2 vdd_p pre pre_lo  vdd_p 0 maziq_pump

* fine gear
XPFM   vfm    p1 p2 n1 n2 0     pre vpre    vdd_p 0 maziq_pump
XPFH   vfh    p1 p2 n1 n2 0     pre pre_hi  vdd_p 0 maziq_pump
XPFL   vfl    p1 p2 n1 n2 0     pre pre_lo  vdd_p 0 maziq_pump

* ==============================================================================
* Comparator for the calibration gain
* ==============================================================================
* One clock pulse, so the comparator rests in its low phase during the pump run.
Vcclk  cclk_s 0      pwl(0 0 1n 0 1.1n {vdd} 13.5n {vdd} 13.6n 0)
Rcclk  cclk_s clk_k  200
Vinp   inp    0      {vdd}
Vinn   inn    0      {vdd}
Vcp    vcp    0      0.9
Vcn    vcn    0      0.9
XCMP   inp inn vcp vcn clk_k vbn vbc dec cdecided vdd_c 0 maziq_comp
CDEC   dec    0      5f

* A pump event is a sub-nanosecond charge share. At reltol=1e-3 and a 0.5 ns
* maximum step the fine down step at tt read 137 uV per reservoir against
* 78 uV at 1e-4, so this deck keeps its own tolerance.
.options reltol=1e-4

.csparam vdd={vdd}

.control
set num_threads=1

* ==============================================================================
* Reservoir level
* ==============================================================================
op
let vres = v(vpre)
let span_static = v(xpfm.high) - v(xpfm.low)
let source_mid = (v(xpfm.hfine) + v(xpfm.lfine))/2
setplot const
let vres = op1.vres
let span_static = op1.span_static
let source_mid = op1.source_mid
destroy op1

* ==============================================================================
* Calibration gain at the held correction
* ==============================================================================
* Bisection of the input that balances a calibration imbalance, read from the
* latch outputs near the end of the first high phase, as in the comparator
* bench. A chord of +/-80 mV about the reservoir level gives the held
* correction D, and a chord of +/-20 mV about D gives the gain where the loop
* holds it. Each trial's maximum step is 0.1 ns: at tt it gave the same 12
* bisection steps as 20 ps, at half the time (design note 6.3). The pump
* clock is stopped, because only the comparator's own clock acts here.
* The trips about D are searched within 1.6 mV of the chord's line, in 6
* steps to the same 49 uV as 12 steps over +/-0.1 V, and searched again
* over +/-0.1 V when the trip lies at an end of that window.
let clock_high = vdd
alter vclk pulse = [ 0 0 0 0.1n 0.1n 12.4n 25n ]
let dcal = vector(4)
let dcal[0] = 0.08
let dcal[1] = -0.08
let trip = vector(4)
let idx = 0
while idx < 4
  if idx = 2
    let held_0 = 0.02/(-(const.trip[0] - const.trip[1])/(const.dcal[0] - const.dcal[1]))
    let const.dcal[2] = const.held_0 + 0.02
    let const.dcal[3] = const.held_0 - 0.02
  end
  alter vcp dc = const.vres + const.dcal[const.idx]/2
  alter vcn dc = const.vres - const.dcal[const.idx]/2
  let lo = -0.1
  let hi = 0.1
  let steps = 10
  if idx > 1
    let lo = trip_centre - a_chord*dcal[idx] - 1.5625e-3
    let hi = lo + 3.125e-3
    let steps = 6
  end
  let lo_start = lo
  let hi_start = hi
  let midv = 0
  let step = 0
  while step < steps
    let midv = (lo + hi)/2
    alter vinp dc = vdd + const.midv/2
    alter vinn dc = vdd - const.midv/2
    tran 20p 12n 0 100p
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
    if step = steps
      if idx > 1
        if lo = lo_start
          let lo = -0.1
          let hi = 0.1
          let steps = 12
          let step = 0
          let lo_start = lo
        end
        if hi = hi_start
          let lo = -0.1
          let hi = 0.1
          let steps = 12
          let step = 0
          let hi_start = hi
        end
      end
    end
  end
  let trip[idx] = (lo + hi)/2
  if idx = 1
    let trip_centre = (trip[0] + trip[1])/2
    let a_chord = -(trip[0] - trip[1])/(dcal[0] - dcal[1])
  end
  let idx = idx + 1
end
let a_chord = -(trip[0] - trip[1])/(dcal[0] - dcal[1])
let a_cal = -(trip[2] - trip[3])/(dcal[2] - dcal[3])
let held_d = held_0
alter vcp dc = vres
alter vcn dc = vres
alter vinp dc = vdd
alter vinn dc = vdd
alter vphi dc = vres + held_d/2
alter vplo dc = vres - held_d/2

alter vclk pulse = [ 0 $&clock_high 0 0.1n 0.1n 12.4n 25n ]

* ==============================================================================
* Pump run
* ==============================================================================
save vcm vch vcl vfm vfh vfl vpre xpfm.high xpfm.low i(vbias) i(vdet) i(vpmp)
tran 0.1n 6.05u 0 0.5n

meas tran cm0 find v(vcm) at=230n
meas tran cm1 find v(vcm) at=455n
meas tran cm2 find v(vcm) at=680n
meas tran ch0 find v(vch) at=230n
meas tran ch1 find v(vch) at=455n
meas tran ch2 find v(vch) at=680n
meas tran cl0 find v(vcl) at=230n
meas tran cl1 find v(vcl) at=455n
meas tran cl2 find v(vcl) at=680n
meas tran fm0 find v(vfm) at=230n
meas tran fm1 find v(vfm) at=455n
meas tran fm2 find v(vfm) at=680n
meas tran fh0 find v(vfh) at=230n
meas tran fh1 find v(vfh) at=455n
meas tran fh2 find v(vfh) at=680n
meas tran fl0 find v(vfl) at=230n
meas tran fl1 find v(vfl) at=455n
meas tran fl2 find v(vfl) at=680n
let span_now = v(xpfm.high) - v(xpfm.low)
meas tran span_pumping_v min span_now from=238n to=663n
meas tran ib avg i(vbias) from=238n to=663n
meas tran id avg i(vdet) from=238n to=663n
meas tran ip avg i(vpmp) from=238n to=663n
meas tran ipidle avg i(vpmp) from=680n to=780n

* ==============================================================================
* Figures
* ==============================================================================
* steps of one reservoir per event, uV
let coarse_up    = 1e6*(cm1 - cm0)/8
let coarse_dn    = 1e6*(cm1 - cm2)/8
let coarse_up_hi = 1e6*(ch1 - ch0)/8
let coarse_dn_hi = 1e6*(ch1 - ch2)/8
let coarse_up_lo = 1e6*(cl1 - cl0)/8
let coarse_dn_lo = 1e6*(cl1 - cl2)/8
let fine_up      = 1e6*(fm1 - fm0)/8
let fine_dn      = 1e6*(fm1 - fm2)/8
let fine_up_hi   = 1e6*(fh1 - fh0)/8
let fine_dn_hi   = 1e6*(fh1 - fh2)/8
let fine_up_lo   = 1e6*(fl1 - fl0)/8
let fine_dn_lo   = 1e6*(fl1 - fl2)/8

* Input-referred event of both pumps. With the correction held at +D, vcp
* sits on the high reservoir and vcn on the low one, and an event away from
* zero is an up event. At -D the reservoirs swap and the same sums recur.
let coarse_in_d0   = const.a_cal*(coarse_up + coarse_dn)
let coarse_in_away = const.a_cal*(coarse_up_hi + coarse_dn_lo)
let coarse_in_back = const.a_cal*(coarse_dn_hi + coarse_up_lo)
let coarse_in_held = coarse_in_away
if coarse_in_back lt coarse_in_away
  let coarse_in_held = coarse_in_back
end
let fine_in_d0   = const.a_cal*(fine_up + fine_dn)
let fine_in_away = const.a_cal*(fine_up_hi + fine_dn_lo)
let fine_in_back = const.a_cal*(fine_dn_hi + fine_up_lo)
let fine_in_held = fine_in_away
if fine_in_back gt fine_in_away
  let fine_in_held = fine_in_back
end

* Common mode at DONE: the coarse events that reach D move it by half the
* difference of the up and down moves, and so does every event of the
* first fine window (96 cycles, 32 at one request a decision, the rest at
* one per 8 net decisions, about 40 events).
let coarse_events = 1e3*const.held_d/(coarse_up + coarse_dn)
let level_shift = 1e-6*(coarse_events*(coarse_up - coarse_dn) + 40*(fine_up - fine_dn))/2
let held_level = const.vres + level_shift
let level_shift_mv = 1e3*level_shift

* power, reference counted from VDD
let p_bias = 1e6*vdd*(ib + 5e-6)
let p_det  = 1e6*vdd*id
let p_pump = 1e6*vdd*ip/6
let p_idle = 1e6*vdd*ipidle/6
let a_cal = const.a_cal
let held_mv = 1e3*const.held_d
let span_v = const.span_static

echo "a_cal = $&a_cal"
echo "a_cal_chord = $&a_chord"
echo "held_d_mv = $&held_mv"
let vpre_v = const.vres
echo "vpre_v = $&vpre_v"
echo "span_v = $&span_v"
let vpre_offset_mv = 1e3*(const.vres - const.source_mid)
let source_mid_v = const.source_mid
echo "source_mid_v = $&source_mid_v"
echo "vpre_offset_mv = $&vpre_offset_mv"
echo "span_pumping_v = $&span_pumping_v"
echo "coarse_up_uv = $&coarse_up"
echo "coarse_dn_uv = $&coarse_dn"
echo "coarse_up_hi_uv = $&coarse_up_hi"
echo "coarse_dn_hi_uv = $&coarse_dn_hi"
echo "coarse_up_lo_uv = $&coarse_up_lo"
echo "coarse_dn_lo_uv = $&coarse_dn_lo"
echo "fine_up_uv = $&fine_up"
echo "fine_dn_uv = $&fine_dn"
echo "fine_up_hi_uv = $&fine_up_hi"
echo "fine_dn_hi_uv = $&fine_dn_hi"
echo "fine_up_lo_uv = $&fine_up_lo"
echo "fine_dn_lo_uv = $&fine_dn_lo"
echo "coarse_input_d0_uv = $&coarse_in_d0"
echo "coarse_input_away_uv = $&coarse_in_away"
echo "coarse_input_back_uv = $&coarse_in_back"
echo "coarse_input_held_uv = $&coarse_in_held"
echo "fine_input_d0_uv = $&fine_in_d0"
echo "fine_input_away_uv = $&fine_in_away"
echo "fine_input_back_uv = $&fine_in_back"
echo "fine_input_held_uv = $&fine_in_held"
echo "held_level_v = $&held_level"
echo "held_level_shift_mv = $&level_shift_mv"
echo "bias_power_uw = $&p_bias"
echo "detect_power_uw = $&p_det"
echo "pump_power_uw = $&p_pump"
echo "pump_idle_power_uw = $&p_idle"

* ==============================================================================
* Hold at the held levels
* ==============================================================================
* The clock stops at 785 ns, after the last down event, and the pulses stay
* low for 200 cycles, as in a measurement window, with every transfer node
* as its last event left it. The fine levels are read from the raw vectors,
* averaged over 200 ns at each end of the hold, because .meas keeps about 7
* digits and the difference of two levels near 1 V rounds to 1.25 uV. vcp
* sits on the high reservoir and vcn on the low one.
linearize vfm vfh vfl
let tstep = time[1] - time[0]
let i0 = floor(800e-9/tstep)
let i1 = floor(6000e-9/tstep)
let w = floor(200e-9/tstep)
let hold_lo = (mean(v(vfl)[i0,i0+w]) + mean(v(vfl)[i1-w,i1]))/2
let hold_mid = (mean(v(vfm)[i0,i0+w]) + mean(v(vfm)[i1-w,i1]))/2
let hold_hi = (mean(v(vfh)[i0,i0+w]) + mean(v(vfh)[i1-w,i1]))/2
let drift_lo = 1e6*(mean(v(vfl)[i1-w,i1]) - mean(v(vfl)[i0,i0+w]))
let drift_mid = 1e6*(mean(v(vfm)[i1-w,i1]) - mean(v(vfm)[i0,i0+w]))
let drift_hi = 1e6*(mean(v(vfh)[i1-w,i1]) - mean(v(vfh)[i0,i0+w]))
let drift_in = const.a_cal*(drift_hi - drift_lo)
echo "hold_lo_v = $&hold_lo"
echo "hold_mid_v = $&hold_mid"
echo "hold_hi_v = $&hold_hi"
echo "drift_hi_uv = $&drift_hi"
echo "drift_mid_uv = $&drift_mid"
echo "drift_lo_uv = $&drift_lo"
echo "drift_input_uv = $&drift_in"
.endc
.end
