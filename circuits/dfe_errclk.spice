*==============================================================================
* dfe_errclk.spice    error master clock stage, tracks the preamp delay
*==============================================================================
* The error master sits behind the preamp, so its clock is delayed by a stage
* of the same rppd loads and device sizes. The error decision then samples the
* summer output at the even sampler's instant over every corner.
.subckt dfe_errclk CKP CKN OUTP OUTN VB VCC VSS

*------------------------------------------------------------------------------
* Switching pair
*------------------------------------------------------------------------------
XRP   VCC   BP    VSS  rppd  w=4u  l=2.84u   b=0     $ 200 ohm, as the preamp loads
XRN   VCC   BN    VSS  rppd  w=4u  l=2.84u   b=0
XQA   BN    CKP   ET   VSS  npn13G2  Nx=1
XQB   BP    CKN   ET   VSS  npn13G2  Nx=1
XMT   ET    VB    VSS  VSS  sg13_lv_nmos  w=152u  l=1u  ng=19
+     as=30.08p  ad=30.08p  ps=167.5u  pd=167.5u       $ 19 bias units, 380 mV swing

*------------------------------------------------------------------------------
* Delay load
*------------------------------------------------------------------------------
XCP   BP    VSS   cap_cmim  w=5u  l=5u               $ 38 fF, sets the stage delay
XCN   BN    VSS   cap_cmim  w=5u  l=5u

*------------------------------------------------------------------------------
* Followers to clock level
*------------------------------------------------------------------------------
XQFP  VCC   BP    OUTP VSS  npn13G2  Nx=1
XQFN  VCC   BN    OUTN VSS  npn13G2  Nx=1
XRFP  OUTP  SFP   VSS  rppd  w=2u  l=5.5u    b=0     $ 750 ohm, 0.6 V off the sink's Vds
XRFN  OUTN  SFN   VSS  rppd  w=2u  l=5.5u    b=0
XMFP  SFP   VB    VSS  VSS  sg13_lv_nmos  w=64u  l=1u  ng=8
+     as=12.67p  ad=12.67p  ps=70.5u  pd=70.5u         $ 8 bias units, 0.8 mA
XMFN  SFN   VB    VSS  VSS  sg13_lv_nmos  w=64u  l=1u  ng=8
+     as=12.67p  ad=12.67p  ps=70.5u  pd=70.5u

.ends dfe_errclk
