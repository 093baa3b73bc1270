*==============================================================================
* dfe_errpre.spice    error preamp and error master clock stage
*==============================================================================
.subckt dfe_errpre INP INN OUTP OUTN LEV IDLE VB VCC VSS

*------------------------------------------------------------------------------
* Loads
*------------------------------------------------------------------------------
XRP   VCC   OUTP  VSS  rppd  w=4u  l=2.218u  b=0     $ 160 ohm, gain above 1 with 120 ohm below
XRN   VCC   OUTN  VSS  rppd  w=4u  l=2.218u  b=0

*------------------------------------------------------------------------------
* Input pair
*------------------------------------------------------------------------------
XQA   OUTN  INP   IDLE VSS  npn13G2  Nx=1
XQB   OUTP  INN   LEV  VSS  npn13G2  Nx=1

*------------------------------------------------------------------------------
* Degeneration and tail
*------------------------------------------------------------------------------
* The DLEV current is drawn from the emitter of the INN side, so the outputs
* cross where INP - INN equals that current times 120 ohm. The other emitter
* carries an idle copy of the DAC drains, so both emitters see the same load.
XREA  IDLE  ET    VSS  rppd  w=4u  l=1.595u  b=0     $ 120 ohm: 300 mV at 2.5 mA
XREB  LEV   ET    VSS  rppd  w=4u  l=1.595u  b=0
XRT   ET    ES    VSS  rppd  w=4u  l=2.84u   b=0     $ 200 ohm: sink Vds near 1 V at ff_cold
XMT   ES    VB    VSS  VSS  sg13_lv_nmos  w=152u  l=1u  ng=19
+     as=30.08p  ad=30.08p  ps=167.5u  pd=167.5u       $ 19 bias units, 1.9 mA

.ends dfe_errpre
