*==============================================================================
* dfe_errpre.spice    error preamp, threshold set by the DLEV current
*==============================================================================
.subckt dfe_errpre INP INN OUTP OUTN LEV VB VCC VSS

*------------------------------------------------------------------------------
* Loads
*------------------------------------------------------------------------------
XRP   VCC   OUTP  VSS  rppd  w=2u  l=2.062u  b=0     $ 300 ohm
XRN   VCC   OUTN  VSS  rppd  w=2u  l=2.062u  b=0

*------------------------------------------------------------------------------
* Input pair
*------------------------------------------------------------------------------
XQA   OUTN  INP   EA   VSS  npn13G2  Nx=1
XQB   OUTP  INN   LEV  VSS  npn13G2  Nx=1

*------------------------------------------------------------------------------
* Degeneration and tail
*------------------------------------------------------------------------------
* The DLEV current is drawn from the emitter of the INN side. The outputs then
* cross where INP - INN equals that current times 480 ohm, and the DAC's drain
* capacitance sits on a low-impedance node instead of on a load.
XREA  EA    ET    VSS  rppd  w=2u  l=3.463u  b=0     $ 480 ohm: 300 mV at 0.625 mA
XREB  LEV   ET    VSS  rppd  w=2u  l=3.463u  b=0
XRT   ET    ES    VSS  rppd  w=2u  l=2.84u   b=0     $ 400 ohm: sink Vds under 1 V at ff_cold
XMT   ES    VB    VSS  VSS  sg13_lv_nmos  w=72u  l=1u  ng=9
+     as=14.88p  ad=14.88p  ps=83.72u  pd=83.72u       $ 9 bias units, 1 mA

.ends dfe_errpre
