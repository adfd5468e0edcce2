input path bench: sampled response of sense element and filters to one noise step
* ------------------------------------------------------------------------------
* input_path.sp : input path response for noise shaping
* ------------------------------------------------------------------------------

* Run by benches/transient.py, which fills in the $ names. The controls sit
* at their measurement levels. The comparator loads the inputs with its gate
* and Miller capacitance, which moves the response near the Nyquist rate, where
* the shaped source is largest, so it is in place with its clock held low.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/pulse.inc

* ==============================================================================
* Supplies and domain
* ==============================================================================
vvdd    vdd_src 0    {vdd}
rvdd    vdd_src vdd  0.2
cdomain vddd    0    100p
bdomain vddd    0    i = v(nz) / 10

* ==============================================================================
* Controls
* ==============================================================================
vtest   test_en 0 {vdd}
vcal    cal     0 0
vcaln   cal_n   0 {vdd}
vclk    clk_c   0 0
iref    vdd     iref 5u

* ==============================================================================
* Sense element and filters
* ==============================================================================
xsense  vdd vddd sp sn test_en              maziq_sense
xxmit   sp sn inp inn cal cal_n vdd 0       maziq_xmit
cw_inp  inp 0 3f
cw_inn  inn 0 3f

* ==============================================================================
* Comparator load
* ==============================================================================
xbias   iref test_en test_en vbn vbc vpre vdd 0 maziq_bias
xcomp   inp inn vpre vpre clk_c vbn vbc dec decided vdd 0 maziq_comp
cdec    dec 0 5f

.control
set num_threads=1
save v(inp) v(inn) v(nz)
tran 0.1n $TSTOP 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata $SIGNOFF_DIR/input_path.dat v(nz) v(inp) v(inn)
.endc

.end
