modeshift bench: input path and comparator, clamped then connected, noise off
* ------------------------------------------------------------------------------
* modeshift.sp : comparator input shift between clamp and filters
* ------------------------------------------------------------------------------

* Run by benches/transient.py, which fills in the $ names.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/drivers.inc

* ==============================================================================
* Supplies and domain
* ==============================================================================
vvdd    vdd_src 0    {vdd}
rvdd    vdd_src vdd  0.2
vlogic  vddl    0    {vdd}
iref    vdd     iref 5u
cdomain vddd    0    100p

* ==============================================================================
* Clock and controls
* ==============================================================================
* Calibration for 32 cycles, then a measurement window of 200 cycles. cal
* falls 0.5 ns after a CLK fall, as the sequencer moves it.
vclk    clk_src   0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
rclk    clk_src   clk 50
vtest   test_en_r 0 {vdd}
vcal    cal_r     0 pwl(0 {vdd} 0.813u {vdd} 0.8131u 0)
vcompen comp_en_r 0 {vdd}
vidle   idle      0 0
xbte    test_en_r test_en vddl 0 seqbuf
xbcal   cal_r     cal     vddl 0 seqbuf
xbcaln  cal       cal_n   vddl 0 seqinv
xbce    comp_en_r comp_en vddl 0 seqbuf

* ==============================================================================
* Input path, comparator, bias and clock gate
* ==============================================================================
xsense  vdd vddd sp sn test_en                     maziq_sense
xxmit   sp sn inp inn cal cal_n vdd 0              maziq_xmit
xbias   iref test_en test_en vbn vbc vpre vdd 0    maziq_bias
xdetect clk comp_en idle idle decided clk_c p1 p2 n1 n2 vdd 0 maziq_detect
xcomp   inp inn vcp vcn clk_c vbn vbc dec decided vdd 0 maziq_comp

* Held reservoirs, set to the correction that balances the comparator
vcp     vcp 0 0.9
vcn     vcn 0 0.9

* wire loads of the core, and the pumps' gates on the pulses
cw_sp   sp    0 5f
cw_sn   sn    0 5f
cw_inp  inp   0 3f
cw_inn  inn   0 3f
cw_clkc clk_c 0 8f
cw_dec  dec   0 9f
cw_decided decided 0 4f
cw_p1   p1    0 10f
cw_p2   p2    0 10f
cw_n1   n1    0 10f
cw_n2   n2    0 10f
cw_vbn  vbn   0 5f
cw_vbc  vbc   0 5f

.control
set num_threads=1

* pre-offset on every finger of the inp side, held nulled below as after
* start-up calibration
$SHIFT

* ==============================================================================
* Balance
* ==============================================================================
* Bisection of vcp - vcn about the reservoir level, on the latch outputs at
* the end of the first high phase with the inputs clamped. The result is the
* correction that start-up calibration holds.
setplot const
let level = 0
let dd = 0
op
let const.level = v(vpre)
setplot const
let lo = -0.2
let hi = 0.2
let step = 0
while step < 16
  let midv = (lo + hi)/2
  alter vcp dc = const.level + const.midv/2
  alter vcn dc = const.level - const.midv/2
  tran 20p 12n 0 20p
  let last = length(v(xcomp.outp)) - 1
  let const.dd = v(xcomp.outp)[last] - v(xcomp.outn)[last]
  destroy $curplot
  setplot const
  if dd > 0
    let hi = midv
  else
    let lo = midv
  end
  let step = step + 1
end
let correction = (lo + hi)/2
let correction_mv = 1e3*correction
echo "reservoir_level_v = $&level"
echo "correction_mv = $&correction_mv"
alter vcp dc = const.level + const.correction/2
alter vcn dc = const.level - const.correction/2

* ==============================================================================
* Clamped, then connected
* ==============================================================================
save v(inp) v(inn) v(dec) v(cal)
tran 0.1n 5.9u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata $SIGNOFF_DIR/modeshift.dat v(inp) v(inn) v(dec) v(cal)
.endc

.end
