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
* the sequencer's do. Preset for 8 cycles, one idle cycle, 16 up requests, one
* idle cycle, 16 down requests, one idle cycle, then 16 held cycles. Each
* reservoir is sampled in the idle cycles, so every group is read whole.
Vclk   clk_s  0      pulse(0 {vdd} 0 0.1n 0.1n 12.4n 25n)
Vpre   pre_s  0      pwl(0 {vdd} 188n {vdd} 188.1n 0)
Vup    up_s   0      pwl(0 0 238n 0 238.1n {vdd} 638n {vdd} 638.1n 0)
Vdn    dn_s   0      pwl(0 0 663n 0 663.1n {vdd} 1063n {vdd} 1063.1n 0)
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
XBIAS  iref   en     vbn    vbc    vpre   vdd_b  0 maziq_bias
XDET   clk    en     up     dn     decided clk_c p1 p2 n1 n2 vdd_d 0 maziq_detect
CCLKC  clk_c  0      8f

* The second pulses follow a comparator on clk_c, which a calibration
* imbalance makes decide in every cycle. It has a bias block of its own, so
* its kicks stay off the bias of the calibration gain comparator.
Vtref  vdd    tref   0
Itref  tref   tiref  5u
XTBIAS tiref  en     tvbn   tvbc   tvpre  vdd_c 0 maziq_bias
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
setplot const
let vres = op1.vres
let span_static = op1.span_static
destroy op1

* ==============================================================================
* Calibration gain at the reservoir level
* ==============================================================================
* Bisection of the input that balances a calibration imbalance, read from the
* latch outputs near the end of the first high phase, as in the comparator
* bench. The chord of +/-80 mV spans the correction held after 20 mV.
* Each trial's maximum step is 0.1 ns: at tt it gave the same 12 bisection
* steps as 20 ps, at half the time (design note 6.3).
let dcal = vector(2)
let dcal[0] = 0.08
let dcal[1] = -0.08
let trip = vector(2)
let idx = 0
while idx < 2
  alter vcp dc = const.vres + const.dcal[const.idx]/2
  alter vcn dc = const.vres - const.dcal[const.idx]/2
  let lo = -0.1
  let hi = 0.1
  let midv = 0
  let step = 0
  while step < 12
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
  end
  let trip[idx] = (lo + hi)/2
  let idx = idx + 1
end
let a_cal = -(trip[0] - trip[1])/(dcal[0] - dcal[1])
let held_d = 0.02/a_cal
alter vcp dc = vres
alter vcn dc = vres
alter vinp dc = vdd
alter vinn dc = vdd
alter vphi dc = vres + held_d/2
alter vplo dc = vres - held_d/2

* ==============================================================================
* Pump run
* ==============================================================================
save vcm vch vcl vfm vfh vfl vpre xpfm.high xpfm.low i(vbias) i(vdet) i(vpmp)
tran 0.1n 1490n 0 0.5n

meas tran cm0 find v(vcm) at=230n
meas tran cm1 find v(vcm) at=655n
meas tran cm2 find v(vcm) at=1080n
meas tran ch0 find v(vch) at=230n
meas tran ch1 find v(vch) at=655n
meas tran ch2 find v(vch) at=1080n
meas tran cl0 find v(vcl) at=230n
meas tran cl1 find v(vcl) at=655n
meas tran cl2 find v(vcl) at=1080n
meas tran fm0 find v(vfm) at=230n
meas tran fm1 find v(vfm) at=655n
meas tran fm2 find v(vfm) at=1080n
meas tran fh0 find v(vfh) at=230n
meas tran fh1 find v(vfh) at=655n
meas tran fh2 find v(vfh) at=1080n
meas tran fh3 find v(vfh) at=1480n
meas tran fl0 find v(vfl) at=230n
meas tran fl1 find v(vfl) at=655n
meas tran fl2 find v(vfl) at=1080n
meas tran fl3 find v(vfl) at=1480n
meas tran vpre_v find v(vpre) at=230n
let span_now = v(xpfm.high) - v(xpfm.low)
meas tran span_pumping_v min span_now from=238n to=1063n
meas tran ib avg i(vbias) from=238n to=1063n
meas tran id avg i(vdet) from=238n to=1063n
meas tran ip avg i(vpmp) from=238n to=1063n
meas tran ipidle avg i(vpmp) from=1080n to=1480n

* ==============================================================================
* Figures
* ==============================================================================
* steps of one reservoir per event, uV
let coarse_up    = 1e6*(cm1 - cm0)/16
let coarse_dn    = 1e6*(cm1 - cm2)/16
let coarse_up_hi = 1e6*(ch1 - ch0)/16
let coarse_dn_hi = 1e6*(ch1 - ch2)/16
let coarse_up_lo = 1e6*(cl1 - cl0)/16
let coarse_dn_lo = 1e6*(cl1 - cl2)/16
let fine_up      = 1e6*(fm1 - fm0)/16
let fine_dn      = 1e6*(fm1 - fm2)/16
let fine_up_hi   = 1e6*(fh1 - fh0)/16
let fine_dn_hi   = 1e6*(fh1 - fh2)/16
let fine_up_lo   = 1e6*(fl1 - fl0)/16
let fine_dn_lo   = 1e6*(fl1 - fl2)/16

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

* Leakage drift over 16 held cycles, fine gear, scaled to the 200 cycles of a
* window.
let drift_hi = 12.5e6*(fh3 - fh2)
let drift_lo = 12.5e6*(fl3 - fl2)
let drift_in = const.a_cal*(drift_hi - drift_lo)

* power, reference counted from VDD
let p_bias = 1e6*vdd*(ib + 5e-6)
let p_det  = 1e6*vdd*id
let p_pump = 1e6*vdd*ip/6
let p_idle = 1e6*vdd*ipidle/6
let a_cal = const.a_cal
let held_mv = 1e3*const.held_d
let span_v = const.span_static

echo "a_cal = $&a_cal"
echo "held_d_mv = $&held_mv"
echo "vpre_v = $&vpre_v"
echo "span_v = $&span_v"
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
echo "drift_hi_uv = $&drift_hi"
echo "drift_lo_uv = $&drift_lo"
echo "drift_input_uv = $&drift_in"
echo "bias_power_uw = $&p_bias"
echo "detect_power_uw = $&p_det"
echo "pump_power_uw = $&p_pump"
echo "pump_idle_power_uw = $&p_idle"
.endc
.end
