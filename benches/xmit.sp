MAZIQ xmit and sense bench
* ------------------------------------------------------------------------------
* xmit.sp : sense resistance, bypass, filter corner and clamp error
* ------------------------------------------------------------------------------


* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VDD   vdd  0  {vdd}
VSS   vss  0  0

* ------------------------------------------------------------------------------
* Sense element, bypass off and on
* ------------------------------------------------------------------------------

XSOFF   vdd  vddd_off  sp_off  sn_off  vdd  maziq_sense
ILOFF   vddd_off  0  1m

XSON    vdd  vddd_on   sp_on   sn_on   vss  maziq_sense
ILON    vddd_on   0  1m

* Bare element of the same geometry. The off bypass shunts the fraction
* 1 - r_off / r_bare of the domain current.
XRBARE  vdd  vddd_bare  sky130_fd_pr__res_generic_po  w=24  l=4.97
ILBARE  vddd_bare  0  1m

* ------------------------------------------------------------------------------
* Filter, switches closed
* ------------------------------------------------------------------------------

* sp and sn are driven in antiphase, so inp - inn carries twice the path gain.
VSPAC   sp_ac  0  dc {vdd}  ac 1
VSNAC   sn_ac  0  dc {vdd}  ac 1 180
XXAC    sp_ac  sn_ac  inp_ac  inn_ac  vss  vdd  vdd  vss  maziq_xmit
* comparator gate load
CINPAC  inp_ac  0  20f
CINNAC  inn_ac  0  20f

* ------------------------------------------------------------------------------
* Supply noise path, 100 pF on the domain rail
* ------------------------------------------------------------------------------

VDDN    vdd_n  0  dc {vdd}  ac 1
XSN     vdd_n  vddd_n  sp_n  sn_n  vdd_n  maziq_sense
ILN     vddd_n  0  1m
CDOM    vddd_n  0  100p
XXN     sp_n  sn_n  inp_n  inn_n  vss  vdd_n  vdd_n  vss  maziq_xmit
CINPN   inp_n  0  20f
CINNN   inn_n  0  20f

* ------------------------------------------------------------------------------
* Clamp release, equal taps, driven cal
* ------------------------------------------------------------------------------

* Ideal edges feed a kit inverter chain, so cal and cal_n carry real edges with
* the one-gate skew that a driver pair has.
VCALIN  cal_in  0  pwl(0 {vdd} 100n {vdd} 100.1n 0)
XDAP  cal_b  cal_in  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XDAN  cal_b  cal_in  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XDBP  cal    cal_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XDBN  cal    cal_b   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XDCP  cal_n  cal     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XDCN  cal_n  cal     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
* wire load
CCAL    cal    0  10f
CCALN   cal_n  0  10f

XXTR    vdd  vdd  inp_tr  inn_tr  cal  cal_n  vdd  vss  maziq_xmit
CINPTR  inp_tr  0  20f
CINNTR  inn_tr  0  20f

* ------------------------------------------------------------------------------
* Analyses and figures
* ------------------------------------------------------------------------------

* KLU gives no .noise result, so this deck keeps SPARSE.
.options sparse

.control
set num_threads=1
set noaskquit

* sense resistance and bypass
op
let r_off   = (v(sp_off) - v(sn_off)) / 1m
let r_par   = (v(sp_on) - v(sn_on)) / 1m
let r_bare  = (v(vdd) - v(vddd_bare)) / 1m
let r_byp   = 1 / (1 / r_par - 1 / r_off)
let leak    = 1e6 * (1 - r_off / r_bare)
echo r_ohm = $&r_off
echo bypass_ohm = $&r_byp
echo leak_ppm = $&leak

* filter corner
ac dec 100 10k 1g
let hd = db(v(inp_ac) - v(inn_ac)) - db(2)
meas ac f3db when hd=-3 fall=1
let corner = f3db / 1e6
echo corner_mhz = $&corner

* supply noise through the domain rail, 10 mV rms white to 20 MHz
ac lin 2001 0 20meg
let h2   = mag(v(inp_n) - v(inn_n))^2
let nh   = length(h2)
let hsum = mean(h2) * nh - 0.5 * (h2[0] + h2[nh - 1])
let vn   = 1e6 * 10m * sqrt(hsum / (nh - 1))
echo supply_noise_uv = $&vn

* filter noise at the comparator input
noise v(inp_ac,inn_ac) VSPAC dec 20 1k 10g
let vnf = 1e6 * onoise_total
echo noise_uv = $&vnf

* clamp release, read one half cycle after cal falls
tran 0.1n 150n 0 0.5n
let vd = v(inp_tr) - v(inn_tr)
let vc = v(inp_tr) - v(vdd)
meas tran vdiff find vd at=112.5n
meas tran vstep find vc at=112.5n
let clamp_err = 1e6 * abs(vdiff)
let clamp_cm  = 1e6 * vstep
echo clamp_error_uv = $&clamp_err
echo clamp_step_uv = $&clamp_cm
.endc

.end
