* ------------------------------------------------------------------------------
* maziq_core.spice : MAZIQ analog core, block wiring
* ------------------------------------------------------------------------------

.subckt maziq_core vdd vss vddd iref clk test_en cal cal_n gear up dn comp_en pre dec

* sense element and input path
xsense  vdd vddd sp sn test_en                         maziq_sense
xxmit   sp sn inp inn cal cal_n vdd vss                maziq_xmit

* comparator and its bias
xcomp   inp inn vcp vcn clk_c vbn vbc dec decided vdd vss maziq_comp
xbias   iref test_en pre vbn vbc vpre vdd vss          maziq_bias

* twin pumps, the second with its pulse pairs crossed
xdetect clk comp_en up dn decided clk_c p1 p2 n1 n2 vdd vss maziq_detect
xpumpp  vcp p1 p2 n1 n2 gear pre vpre vdd vss          maziq_pump
xpumpn  vcn n1 n2 p1 p2 gear pre vpre vdd vss          maziq_pump

* estimated wire loads
cw_sp   sp    vss  5f
cw_sn   sn    vss  5f
cw_inp  inp   vss  3f
cw_inn  inn   vss  3f
cw_vcp  vcp   vss  4f
cw_vcn  vcn   vss  4f
cw_clkc clk_c vss  8f
cw_dec  dec   vss  4f
cw_decided decided vss 4f
cw_p1   p1    vss  10f
cw_p2   p2    vss  10f
cw_n1   n1    vss  10f
cw_n2   n2    vss  10f
cw_vbn  vbn   vss  5f
cw_vbc  vbc   vss  5f
cw_vpre vpre  vss  6f

.ends maziq_core
