* ------------------------------------------------------------------------------
* fixture.inc : supplies, domain, clock and drivers of the core benches
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies
* ==============================================================================
* The sequencer's output buffers run from their own rail, so the analog power
* is read from vvdd alone. IREF is fed from the sensor's rail because the
* reference branch counts as drawn from VDD.
vvdd   vdd_src 0    {vdd}
rvdd   vdd_src vdd  0.2
vlogic vddl    0    {vdd}
iref   vdd     iref 5u

* ==============================================================================
* Sensed domain
* ==============================================================================
* idomain into the domain gives idomain * 10 ohm across the sense element,
* and the tester's negative flag reverses it. The injected noise nz is read
* as volts across the element. The domain's own 100 pF holds VDDD.
cdomain vddd 0 100p
vdomain vddd dom 0
bdomain dom 0 i = {idomain} * (1 - 2 * v(negative) / {vdd}) + v(nz) / 10

* ==============================================================================
* Clock, with a real edge through a source resistance
* ==============================================================================
vclk   clk_src 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
rclk   clk_src clk 50

* ==============================================================================
* Bridges from the sequencer
* ==============================================================================
aadc   [clk dec] [clk_d dec_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)

adac   [test_en_d cal_d gear_d up_d dn_d comp_en_d pre_d] [test_en_r cal_r gear_r up_r dn_r comp_en_r pre_r] to_analog
adacm  [done_d negative_d meter_d counting_d finished_d] [done negative meter counting finished] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

* ==============================================================================
* Output buffers of the sequencer, kit transistors
* ==============================================================================
.include drivers.inc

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
