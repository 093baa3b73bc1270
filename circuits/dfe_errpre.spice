*==============================================================================
* dfe_errpre.spice    error preamp and error master clock stage
*==============================================================================
.subckt dfe_errpre INP INN OUTP OUTN LEV IDLE VB VCC VSS

*------------------------------------------------------------------------------
* Loads
*------------------------------------------------------------------------------
XRP   VCC   OUTP  VSS  rppd  w=4u  l=2.84u   b=0     $ 200 ohm, gain 1.1 or more with 130 ohm below
XRN   VCC   OUTN  VSS  rppd  w=4u  l=2.84u   b=0

*------------------------------------------------------------------------------
* Input pair
*------------------------------------------------------------------------------
* Two devices a side halve the emitter and base resistance, which took the gain
* to 0.87 at ss_cold with one.
XQA0  OUTN  INP   IDLE VSS  npn13G2  Nx=1
XQA1  OUTN  INP   IDLE VSS  npn13G2  Nx=1
XQB0  OUTP  INN   LEV  VSS  npn13G2  Nx=1
XQB1  OUTP  INN   LEV  VSS  npn13G2  Nx=1

*------------------------------------------------------------------------------
* Degeneration and tail
*------------------------------------------------------------------------------
* The DLEV current is drawn from the emitter of the INN side, so the outputs
* cross where INP - INN equals that current times 130 ohm. The other emitter
* carries an idle copy of the DAC drains, so both emitters see the same load.
XREA  IDLE  ET    VSS  rppd  w=4u  l=1.751u  b=0     $ 130 ohm: 393 mV at 3.0 mA
XREB  LEV   ET    VSS  rppd  w=4u  l=1.751u  b=0
XRT   ET    ES    VSS  rppd  w=4u  l=2.84u   b=0     $ 200 ohm: sink Vds near 1 V at ff_cold
XMT   ES    VB    VSS  VSS  sg13_lv_nmos  w=152u  l=1u  ng=19
+     as=30.08p  ad=30.08p  ps=167.5u  pd=167.5u       $ 19 bias units, 1.9 mA

.ends dfe_errpre
