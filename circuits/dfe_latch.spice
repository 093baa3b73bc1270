*==============================================================================
* dfe_latch.spice    series-gated npn13G2 CML latch, slave and error
*==============================================================================
.subckt dfe_latch DP DN CKP CKN QP QN VB VCC VSS

*------------------------------------------------------------------------------
* Loads
*------------------------------------------------------------------------------
XRP   VCC   QP    VSS  rppd  w=2u  l=0.895u  b=0     $ 150 ohm, 300 mV at 2 mA
XRN   VCC   QN    VSS  rppd  w=2u  l=0.895u  b=0

*------------------------------------------------------------------------------
* Data pair, transparent while CKP is high
*------------------------------------------------------------------------------
XQDA  QN    DP    ED   VSS  npn13G2  Nx=1
XQDB  QP    DN    ED   VSS  npn13G2  Nx=1

* Base-emitter-shorted devices cross-couple the data pair's collector-base
* capacitance, so the output swing does not kick back into the driving latch.
XQNA  QP    DP    DP   VSS  npn13G2  Nx=1
XQNB  QN    DN    DN   VSS  npn13G2  Nx=1

*------------------------------------------------------------------------------
* Hold pair
*------------------------------------------------------------------------------
XQXA  QN    QP    EX   VSS  npn13G2  Nx=1
XQXB  QP    QN    EX   VSS  npn13G2  Nx=1

*------------------------------------------------------------------------------
* Clock pair and tail
*------------------------------------------------------------------------------
XQCT  ED    CKP   ET   VSS  npn13G2  Nx=1            $ 2 mA, near peak fT
XQCH  EX    CKN   ET   VSS  npn13G2  Nx=1
XMT   ET    VB    VSS  VSS  sg13_lv_nmos  w=152u  l=1u  ng=19
+     as=30.08p  ad=30.08p  ps=167.5u  pd=167.5u       $ 19 bias units, 2 mA

.ends dfe_latch
