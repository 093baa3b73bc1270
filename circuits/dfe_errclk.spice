*==============================================================================
* dfe_errclk.spice    error master clock stage, tracks the preamp delay
*==============================================================================
.subckt dfe_errclk CKP CKN OUTP OUTN VB VCC VSS

*------------------------------------------------------------------------------
* Loads
*------------------------------------------------------------------------------
* The common resistor puts the outputs at clock level, so no follower is needed,
* and keeps the off device's Vce near 1 V. With its collector at VCC it saw
* 1.87 V, above BVCEO.
XRC   VCC   CM    VSS  rppd  w=4u  l=6.68u   b=0     $ 447 ohm, 0.85 V at 1.9 mA
XRP   CM    OUTP  VSS  rppd  w=4u  l=2.84u   b=0     $ 200 ohm, as the preamp loads
XRN   CM    OUTN  VSS  rppd  w=4u  l=2.84u   b=0

*------------------------------------------------------------------------------
* Switching pair
*------------------------------------------------------------------------------
XQA   OUTN  CKP   ET   VSS  npn13G2  Nx=1
XQB   OUTP  CKN   ET   VSS  npn13G2  Nx=1
XMT   ET    VB    VSS  VSS  sg13_lv_nmos  w=152u  l=1u  ng=19
+     as=30.08p  ad=30.08p  ps=167.5u  pd=167.5u       $ 19 bias units, 380 mV swing

*------------------------------------------------------------------------------
* Delay load
*------------------------------------------------------------------------------
* The error master sits behind the preamp, so its clock is delayed by the same
* rppd loads. This capacitance sets the delay to the preamp's.
XCP   OUTP  VSS   cap_cmim  w=7.8u  l=7.8u             $ 92 fF, matched to the twelve-device error master
XCN   OUTN  VSS   cap_cmim  w=7.8u  l=7.8u

.ends dfe_errclk
