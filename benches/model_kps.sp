model supply coupling bench: comparator trip against VDD with the correction held
* ------------------------------------------------------------------------------
* model_kps.sp : input-referred comparator shift per volt of VDD
* ------------------------------------------------------------------------------

* Run by benches/model.py, which fills in the $ names.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ==============================================================================
* Supply and bias
* ==============================================================================
* The bias block, the clock and both inputs follow the stepped supply. The
* reservoirs are referenced to VSS and hold their levels.
Vsup   vdd    0      {vdd}
Iref   vdd    iref   5u
XBIAS  iref   vdd    vdd    vbn    vbc    vpre   vdd 0 maziq_bias

* ==============================================================================
* Clock, one high phase
* ==============================================================================
Vphase phase  0      pwl(0 0 1n 0 1.1n 1 13.5n 1 13.6n 0)
Bclk   clk_s  0      V = v(vdd) * v(phase)
Rclk   clk_s  clk_k  200

* ==============================================================================
* Inputs at VDD, correction held
* ==============================================================================
Vdiff  diff   0      0
Einp   inp    vdd    diff   0      0.5
Einn   inn    vdd    diff   0      -0.5
Vcp    vcp    0      {$LEVEL + $HELD / 2}
Vcn    vcn    0      {$LEVEL - $HELD / 2}

XCMP   inp inn vcp vcn clk_k vbn vbc dec decided vdd 0 maziq_comp
CDEC   dec    0      5f

* The trips are a few hundred microvolts apart, so the deck keeps the
* comparator bench's tolerance.
.options reltol=1e-4

.csparam vdd={vdd}

.control
set num_threads=1

* pre-offset, added to each input finger's own corner and mismatch shift
$SHIFT

* ==============================================================================
* Trip at VDD - 50 mV and VDD + 50 mV
* ==============================================================================
* Bisection of the input that balances the latch, read near the end of the
* high phase as in the pump bench. 16 steps over +/-30 mV resolve 1 uV.
setplot const
let supply = vector(2)
let supply[0] = vdd - 0.05
let supply[1] = vdd + 0.05
let trip = vector(2)
let idx = 0
while idx < 2
  alter vsup dc = const.supply[const.idx]
  let lo = -0.03
  let hi = 0.03
  let midv = 0
  let step = 0
  while step < 16
    let midv = (lo + hi)/2
    alter vdiff dc = const.midv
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

* The input-referred offset is minus the trip.
let k_ps = -(trip[1] - trip[0])/(supply[1] - supply[0])
let trip_low_uv = 1e6*trip[0]
let trip_high_uv = 1e6*trip[1]
echo "trip_low_uv = $&trip_low_uv"
echo "trip_high_uv = $&trip_high_uv"
echo "k_ps = $&k_ps"
.endc

.end
