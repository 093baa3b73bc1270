*==============================================================================
* cml_latch.spice    series-gated npn13G2 CML latch
*==============================================================================
.subckt cml_latch DP DN CKP CKN QP QN NB VCC VSS units=3

* loads
XRP   VCC    QN     VSS  rppd          w=1u    l=11.4u  b=0  m={units}  $ 3 kohm a unit, 300 mV swing
XRN   VCC    QP     VSS  rppd          w=1u    l=11.4u  b=0  m={units}

* data pair
XQD1  QN     DP     EDATA  VSS  npn13G2  Nx=1
XQD2  QP     DN     EDATA  VSS  npn13G2  Nx=1

* hold pair
XQH1  QN     QP     EHOLD  VSS  npn13G2  Nx=1
XQH2  QP     QN     EHOLD  VSS  npn13G2  Nx=1

* clock pair, transparent while CKP is high
XQC1  EDATA  CKP    TAIL   VSS  npn13G2  Nx=1
XQC2  EHOLD  CKN    TAIL   VSS  npn13G2  Nx=1

* tail
XMT   TAIL   NB     VSS  VSS  sg13_lv_nmos  w=4u  l=0.5u  ng=1  m={units}
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u                      $ 100 uA a unit, as the block's diode

.ends cml_latch
