*==============================================================================
* dfe_summer.spice    degenerated npn13G2 summer, collector outputs
*==============================================================================
.subckt dfe_summer INP INN OUTP OUTN VB VCC VSS

*------------------------------------------------------------------------------
* Loads
*------------------------------------------------------------------------------
XRP   VCC   OUTP  VSS  rppd  w=8u  l=2.84u   b=0     $ 100 ohm: 120 mV of h1 at 1.2 mA, 10 ps pole
XRN   VCC   OUTN  VSS  rppd  w=8u  l=2.84u   b=0

*------------------------------------------------------------------------------
* Input pair
*------------------------------------------------------------------------------
* Each side is three separate Nx=1 devices. The kit draws one area mismatch per
* instance whatever its Nx, so the offset falls only with the instance count.
XQA0  OUTN  INP   EA   VSS  npn13G2  Nx=1            $ 0.6 mA each
XQA1  OUTN  INP   EA   VSS  npn13G2  Nx=1
XQA2  OUTN  INP   EA   VSS  npn13G2  Nx=1
XQB0  OUTP  INN   EB   VSS  npn13G2  Nx=1
XQB1  OUTP  INN   EB   VSS  npn13G2  Nx=1
XQB2  OUTP  INN   EB   VSS  npn13G2  Nx=1

*------------------------------------------------------------------------------
* Degeneration and tail
*------------------------------------------------------------------------------
XREA  EA    ET    VSS  rppd  w=8u  l=2.093u  b=0     $ 76 ohm: gain near 1, linear to 300 mV
XREB  EB    ET    VSS  rppd  w=8u  l=2.093u  b=0
XRT   ET    ES    VSS  rppd  w=8u  l=1.284u  b=0     $ 50 ohm: sink Vds under 1 V at ff_cold
XMT   ES    VB    VSS  VSS  sg13_lv_nmos  w=280u  l=1u  ng=35
+     as=54.4p  ad=54.4p  ps=301.6u  pd=301.6u         $ 35 bias units, 3.75 mA

.ends dfe_summer
