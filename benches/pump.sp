maziq pump bench: step per event, span, vpre and hold drift
* ------------------------------------------------------------------------------
* pump.sp : pump steps, span, vpre and hold drift
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies, one per block for power
* ------------------------------------------------------------------------------
Vsup   vdd    0      {vdd}
Vbias  vdd    vdd_b  0
Vdet   vdd    vdd_d  0
Vpmp   vdd    vdd_p  0
Vref   vdd    ref_in 0
Iref   ref_in iref   5u

* ------------------------------------------------------------------------------
* Input drivers
* ------------------------------------------------------------------------------
.subckt drive in out vdd vss
XP1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
XN1 mid in  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
.ends drive

* CLK rises at 25 ns multiples. The sequencer moves pre, up and dn 0.5 ns
* after the CLK fall. Preset for 32 cycles, four up requests, four down
* requests, then a 5 us hold.
Vclk   clk_s  0      pulse(0 {vdd} 0 0.1n 0.1n 12.4n 25n)
Vpre   pre_s  0      pwl(0 {vdd} 813n {vdd} 813.1n 0)
Vup    up_s   0      pwl(0 0 838n 0 838.1n {vdd} 938n {vdd} 938.1n 0)
Vdn    dn_s   0      pwl(0 0 938n 0 938.1n {vdd} 1038n {vdd} 1038.1n 0)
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

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
XBIAS  iref   en     vbn    vbc    vpre   vdd_b  0 maziq_bias
XDET   clk    en     up     dn     clk_c  p1 p2 n1 n2 vdd_d 0 maziq_detect
CCLKC  clk_c  0      20f

* preset levels 40 mV either side of vpre
Bhi    vpre_hi 0     V=v(vpre)+0.04
Blo    vpre_lo 0     V=v(vpre)-0.04

* coarse pumps at vpre, +40 mV, -40 mV
XPCM   vcm    p1 p2 n1 n2 vdd_p pre vpre    vdd_p 0 maziq_pump
XPCH   vch    p1 p2 n1 n2 vdd_p pre vpre_hi vdd_p 0 maziq_pump
XPCL   vcl    p1 p2 n1 n2 vdd_p pre vpre_lo vdd_p 0 maziq_pump
* fine pumps at vpre, +40 mV, -40 mV
XPFM   vfm    p1 p2 n1 n2 0     pre vpre    vdd_p 0 maziq_pump
XPFH   vfh    p1 p2 n1 n2 0     pre vpre_hi vdd_p 0 maziq_pump
XPFL   vfl    p1 p2 n1 n2 0     pre vpre_lo vdd_p 0 maziq_pump

.csparam vdd={vdd}

.control
set num_threads=1
save vcm vch vcl vfm vfh vfl vpre vbn vbc xpcm.high xpcm.low i(vbias) i(vdet) i(vpmp) i(vref) p1 p2 n1 n2
tran 0.1n 6100n 0 0.5n

* vcal is sampled 14 ns after a rise, between the second and the next first pulse
meas tran cm0 find v(vcm) at=864n
meas tran cm4 find v(vcm) at=964n
meas tran cm8 find v(vcm) at=1064n
meas tran ch0 find v(vch) at=864n
meas tran ch4 find v(vch) at=964n
meas tran ch8 find v(vch) at=1064n
meas tran cl0 find v(vcl) at=864n
meas tran cl4 find v(vcl) at=964n
meas tran cl8 find v(vcl) at=1064n
meas tran fm0 find v(vfm) at=864n
meas tran fm4 find v(vfm) at=964n
meas tran fm8 find v(vfm) at=1064n
meas tran fh0 find v(vfh) at=864n
meas tran fh4 find v(vfh) at=964n
meas tran fh8 find v(vfh) at=1064n
meas tran fl0 find v(vfl) at=864n
meas tran fl4 find v(vfl) at=964n
meas tran fl8 find v(vfl) at=1064n
meas tran cmh0 find v(vcm) at=1100n
meas tran cmh1 find v(vcm) at=6100n
meas tran fmh0 find v(vfm) at=1100n
meas tran fmh1 find v(vfm) at=6100n
meas tran chh0 find v(vch) at=1100n
meas tran chh1 find v(vch) at=6100n
meas tran clh0 find v(vcl) at=1100n
meas tran clh1 find v(vcl) at=6100n
meas tran vpre_v find v(vpre) at=800n
meas tran vbn_v find v(vbn) at=800n
meas tran vbc_v find v(vbc) at=800n
meas tran high_v find v(xpcm.high) at=6000n
meas tran low_v find v(xpcm.low) at=6000n
meas tran hold_high find v(xpcm.high) at=1064n
meas tran hold_low find v(xpcm.low) at=1064n
meas tran ib avg i(vbias) from=838n to=1063n
meas tran id avg i(vdet) from=838n to=1063n
meas tran ip avg i(vpmp) from=838n to=1063n
meas tran ipidle avg i(vpmp) from=1100n to=6100n

* steps per event, single pump, in uV
let coarse_up_mid = 1e6*(cm4-cm0)/4
let coarse_dn_mid = 1e6*(cm4-cm8)/4
let coarse_up_hi  = 1e6*(ch4-ch0)/4
let coarse_dn_hi  = 1e6*(ch4-ch8)/4
let coarse_up_lo  = 1e6*(cl4-cl0)/4
let coarse_dn_lo  = 1e6*(cl4-cl8)/4
let fine_up_mid   = 1e6*(fm4-fm0)/4
let fine_dn_mid   = 1e6*(fm4-fm8)/4
let fine_up_hi    = 1e6*(fh4-fh0)/4
let fine_dn_hi    = 1e6*(fh4-fh8)/4
let fine_up_lo    = 1e6*(fl4-fl0)/4
let fine_dn_lo    = 1e6*(fl4-fl8)/4
let coarse_step   = (coarse_up_mid+coarse_dn_mid)/2
let fine_step     = (fine_up_mid+fine_dn_mid)/2

* input-referred event of both pumps at A_cal 0.25, D = 0 and D = +/-80 mV
let acal = 0.25
let coarse_in_d0  = acal*(coarse_up_mid+coarse_dn_mid)
let coarse_in_dp  = acal*(coarse_up_hi+coarse_dn_lo)
let coarse_in_dn  = acal*(coarse_up_lo+coarse_dn_hi)
let fine_in_d0    = acal*(fine_up_mid+fine_dn_mid)
let fine_in_dp    = acal*(fine_up_hi+fine_dn_lo)
let fine_in_dn    = acal*(fine_up_lo+fine_dn_hi)

* hold drift over 5 us, uV
let drift_coarse  = 1e6*(cmh1-cmh0)
let drift_fine    = 1e6*(fmh1-fmh0)
let drift_diff    = 1e6*((chh1-chh0)-(clh1-clh0))
let span          = high_v-low_v
let span_pumping  = hold_high-hold_low

* power in uW, reference counted from VDD
let p_bias = 1e6*vdd*(ib+5e-6)
let p_det  = 1e6*vdd*id
let p_pump = 1e6*vdd*ip/6
let p_pump_idle = 1e6*vdd*ipidle/6

echo "coarse_step_uv = $&coarse_step"
echo "fine_step_uv = $&fine_step"
echo "coarse_up_uv = $&coarse_up_mid"
echo "coarse_dn_uv = $&coarse_dn_mid"
echo "coarse_up_hi_uv = $&coarse_up_hi"
echo "coarse_dn_hi_uv = $&coarse_dn_hi"
echo "coarse_up_lo_uv = $&coarse_up_lo"
echo "coarse_dn_lo_uv = $&coarse_dn_lo"
echo "fine_up_uv = $&fine_up_mid"
echo "fine_dn_uv = $&fine_dn_mid"
echo "fine_up_hi_uv = $&fine_up_hi"
echo "fine_dn_hi_uv = $&fine_dn_hi"
echo "fine_up_lo_uv = $&fine_up_lo"
echo "fine_dn_lo_uv = $&fine_dn_lo"
echo "coarse_input_d0_uv = $&coarse_in_d0"
echo "coarse_input_dpos_uv = $&coarse_in_dp"
echo "coarse_input_dneg_uv = $&coarse_in_dn"
echo "fine_input_d0_uv = $&fine_in_d0"
echo "fine_input_dpos_uv = $&fine_in_dp"
echo "fine_input_dneg_uv = $&fine_in_dn"
echo "span_v = $&span"
echo "span_pumping_v = $&span_pumping"
echo "vpre_v = $&vpre_v"
echo "vbn_v = $&vbn_v"
echo "vbc_v = $&vbc_v"
echo "drift_coarse_uv = $&drift_coarse"
echo "drift_fine_uv = $&drift_fine"
echo "drift_diff_uv = $&drift_diff"
echo "bias_power_uw = $&p_bias"
echo "detect_power_uw = $&p_det"
echo "pump_power_uw = $&p_pump"
echo "pump_idle_power_uw = $&p_pump_idle"
.endc
.end
