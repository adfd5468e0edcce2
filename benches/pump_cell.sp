maziq pump cell bench: coarse and fine step per event, preset from the rails
* ------------------------------------------------------------------------------
* pump_cell.sp : one pump's steps, and the preset from either rail
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and preset level
* ==============================================================================
* The preset level is the midpoint of the pump's own source levels, where the
* bias replica puts vpre, so the steps are read at D = 0.
Vsup   vdd    0      {vdd}
Bpre   vpre_s 0      V = 0.5 * (v(xdut.high) + v(xdut.low))
Rpre   vpre_s vpre   10k

* ==============================================================================
* Pulses, 200 ps edges through 100 ohm
* ==============================================================================
* One event a cycle of 25 ns: the first pulse 17 to 23 ns after the CLK rise,
* the second 6 to 12 ns after the next rise. Coarse events start at 1000 ns,
* four up and four down, and the gear drops at 1215 ns for four fine up and
* four fine down events.
Vp1    p1_s   0      pwl(0 0 1017n 0 1017.2n {vdd} 1023n {vdd} 1023.2n 0 1042n 0 1042.2n {vdd} 1048n {vdd} 1048.2n 0
+                        1067n 0 1067.2n {vdd} 1073n {vdd} 1073.2n 0 1092n 0 1092.2n {vdd} 1098n {vdd} 1098.2n 0
+                        1217n 0 1217.2n {vdd} 1223n {vdd} 1223.2n 0 1242n 0 1242.2n {vdd} 1248n {vdd} 1248.2n 0
+                        1267n 0 1267.2n {vdd} 1273n {vdd} 1273.2n 0 1292n 0 1292.2n {vdd} 1298n {vdd} 1298.2n 0)
Vp2    p2_s   0      pwl(0 0 1031n 0 1031.2n {vdd} 1037n {vdd} 1037.2n 0 1056n 0 1056.2n {vdd} 1062n {vdd} 1062.2n 0
+                        1081n 0 1081.2n {vdd} 1087n {vdd} 1087.2n 0 1106n 0 1106.2n {vdd} 1112n {vdd} 1112.2n 0
+                        1231n 0 1231.2n {vdd} 1237n {vdd} 1237.2n 0 1256n 0 1256.2n {vdd} 1262n {vdd} 1262.2n 0
+                        1281n 0 1281.2n {vdd} 1287n {vdd} 1287.2n 0 1306n 0 1306.2n {vdd} 1312n {vdd} 1312.2n 0)
Vn1    n1_s   0      pwl(0 0 1117n 0 1117.2n {vdd} 1123n {vdd} 1123.2n 0 1142n 0 1142.2n {vdd} 1148n {vdd} 1148.2n 0
+                        1167n 0 1167.2n {vdd} 1173n {vdd} 1173.2n 0 1192n 0 1192.2n {vdd} 1198n {vdd} 1198.2n 0
+                        1317n 0 1317.2n {vdd} 1323n {vdd} 1323.2n 0 1342n 0 1342.2n {vdd} 1348n {vdd} 1348.2n 0
+                        1367n 0 1367.2n {vdd} 1373n {vdd} 1373.2n 0 1392n 0 1392.2n {vdd} 1398n {vdd} 1398.2n 0)
Vn2    n2_s   0      pwl(0 0 1131n 0 1131.2n {vdd} 1137n {vdd} 1137.2n 0 1156n 0 1156.2n {vdd} 1162n {vdd} 1162.2n 0
+                        1181n 0 1181.2n {vdd} 1187n {vdd} 1187.2n 0 1206n 0 1206.2n {vdd} 1212n {vdd} 1212.2n 0
+                        1331n 0 1331.2n {vdd} 1337n {vdd} 1337.2n 0 1356n 0 1356.2n {vdd} 1362n {vdd} 1362.2n 0
+                        1381n 0 1381.2n {vdd} 1387n {vdd} 1387.2n 0 1406n 0 1406.2n {vdd} 1412n {vdd} 1412.2n 0)
Vgear  gear_s 0      pwl(0 {vdd} 1215n {vdd} 1215.2n 0)
Vpr    pre_s  0      pwl(0 {vdd} 990n {vdd} 990.2n 0)
Rp1    p1_s   p1     100
Rp2    p2_s   p2     100
Rn1    n1_s   n1     100
Rn2    n2_s   n2     100
Rgear  gear_s gear   100
Rpr    pre_s  pre    100

* ==============================================================================
* Pump
* ==============================================================================
XDUT   vcal   p1 p2 n1 n2 gear pre vpre vdd 0 maziq_pump

* ==============================================================================
* Preset from the rails
* ==============================================================================
* Two more pumps start with their reservoirs on vss and on vdd and are preset
* for 32 cycles from an ideal source at the midpoint of the levels.
Bref   vref   0      V = 0.5 * (v(xdut.high) + v(xdut.low))
Vprr   prr_s  0      pwl(0 {vdd} 800n {vdd} 800.2n 0)
Rprr   prr_s  prr    100
XLOW   vlow   0 0 0 0 0 prr vref vdd 0 maziq_pump
XHIGH  vhigh  0 0 0 0 0 prr vref vdd 0 maziq_pump
.ic v(vlow)=0 v(vhigh)={vdd}

.control
set num_threads=1
save vcal vlow vhigh vref
tran 0.1n 1420n 0 0.5n

* vcal is read 14 ns after a rise, before the next first pulse
meas tran c0 find v(vcal) at=1014n
meas tran c4 find v(vcal) at=1114n
meas tran c8 find v(vcal) at=1214n
meas tran f4 find v(vcal) at=1314n
meas tran f8 find v(vcal) at=1414n
meas tran pl find v(vlow) at=799n
meas tran ph find v(vhigh) at=799n
meas tran pr find v(vref) at=799n

let coarse_up   = 1e6*(c4-c0)/4
let coarse_down = 1e6*(c4-c8)/4
let fine_up     = 1e6*(f4-c8)/4
let fine_down   = 1e6*(f4-f8)/4
let coarse_step = (coarse_up+coarse_down)/2
let fine_step   = (fine_up+fine_down)/2
let gear_ratio  = coarse_step/fine_step
let preset_low  = 1e3*(pl-pr)
let preset_high = 1e3*(ph-pr)

echo "coarse_step_uv = $&coarse_step"
echo "coarse_up_uv = $&coarse_up"
echo "coarse_down_uv = $&coarse_down"
echo "fine_step_uv = $&fine_step"
echo "gear_ratio = $&gear_ratio"
echo "preset_v = $&c0"
echo "preset_from_vss_mv = $&preset_low"
echo "preset_from_vdd_mv = $&preset_high"
.endc
.end
