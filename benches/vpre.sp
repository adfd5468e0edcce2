vpre bench: preset buffer loaded by two reservoirs, step response
* ------------------------------------------------------------------------------
* vpre.sp : preset buffer stability and offset
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and controls
* ==============================================================================
Vsup   vdd    0      {vdd}
Iref   vdd    iref   5u
Ven    en     0      {vdd}
Vpre   pre_s  0      {vdd}
Rpre   pre_s  pre    100

* ==============================================================================
* Buffer and its load
* ==============================================================================
* Both reservoirs hang on vpre through their preset switches, pulses low, as
* during the preset of the core.
XBIAS  iref   en     pre    vbn    vbc    vpre   vdd 0 maziq_bias
XPP    vcp    0 0 0 0 0 pre vpre vdd 0 maziq_pump
XPN    vcn    0 0 0 0 0 pre vpre vdd 0 maziq_pump

* A 5 uA load step, out of vpre and then back, with 1 ns edges. A loop with
* little phase margin rings on each edge.
Istep  vpre   0      pwl(0 0 200n 0 201n 5u 1200n 5u 1201n 0)

.csparam vdd={vdd}

.control
set num_threads=1
save v(vpre) v(vcp) v(vcn) v(xbias.mid)
tran 0.1n 2.2u 0 0.2n

meas tran v0 find v(vpre) at=199n
meas tran mid0 find v(xbias.mid) at=199n
meas tran vlow min v(vpre) from=201n to=1200n
meas tran vstep find v(vpre) at=1199n
meas tran vback max v(vpre) from=1201n to=2200n
meas tran vend find v(vpre) at=2199n
meas tran vcp0 find v(vcp) at=199n
meas tran vcn0 find v(vcn) at=199n

* Overshoot of each edge beyond the level that the step settles to, against
* the size of the step.
let drop = v0 - vstep
let over_down = 100*(vstep - vlow)/drop
let over_up = 100*(vback - vend)/drop
let overshoot = over_down
if over_up gt over_down
  let overshoot = over_up
end
let offset_mv = 1e3*(v0 - mid0)
let drop_mv = 1e3*drop
let output_kohm = 1e-3*drop/5e-6
let load_error_mv = 1e3*abs(vcp0 - v0)
if abs(vcn0 - v0) gt abs(vcp0 - v0)
  let load_error_mv = 1e3*abs(vcn0 - v0)
end
echo "vpre_v = $&v0"
echo "mid_v = $&mid0"
echo "offset_mv = $&offset_mv"
echo "step_mv = $&drop_mv"
echo "output_kohm = $&output_kohm"
echo "reservoir_error_mv = $&load_error_mv"
echo "overshoot_pct = $&overshoot"
.endc
.end
