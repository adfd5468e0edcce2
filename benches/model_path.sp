model input path bench: differential response to VDD with 100 pF on VDDD
* ------------------------------------------------------------------------------
* model_path.sp : inp - inn per volt of VDD, clamp open
* ------------------------------------------------------------------------------

* Run by benches/model.py, which fills in the $ names.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ==============================================================================
* Supply, sense element and domain
* ==============================================================================
* TEST_EN is high, so the bypass is off. The domain's own 100 pF holds VDDD
* while VDD moves, and the quiescent load is a current source.
Vsup   vdd    0      dc {vdd} ac 1
XSENSE vdd    vddd   sp     sn     vdd    maziq_sense
Cdom   vddd   0      100p
Idom   vddd   0      0

* ==============================================================================
* Input path in a measurement window
* ==============================================================================
XXMIT  sp     sn     inp    inn    0      vdd    vdd    0      maziq_xmit
* comparator gates and wires
CINP   inp    0      23f
CINN   inn    0      23f

.control
set num_threads=1

* The grid is the clock's 64-point frequency grid up to half the clock rate,
* from which the bench forms the sampled response.
ac lin 33 0 20meg
let response_re = real(v(inp) - v(inn))
let response_im = imag(v(inp) - v(inn))
set wr_singlescale
set wr_vecnames
wrdata $SIGNOFF_DIR/model_path.dat response_re response_im
.endc

.end
