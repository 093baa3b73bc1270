*==============================================================================
* demux_1to4.spice    CML 1:4 demux, retimed to the rising CKB edge
*==============================================================================
.subckt demux_1to4 DP DN CKAP CKAN CKBP CKBN Q0P Q0N Q1P Q1N Q2P Q2N Q3P Q3N
+ IB VCC VSS

* bias diode
XMB   IB     IB     VSS  VSS  sg13_lv_nmos  w=4u  l=0.5u  ng=1  m=1
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u                      $ 100 uA unit
XCB   IB     VSS         cap_cmim      w=10u   l=10u               $ 150 fF against clock feedthrough

* first stage, older bit captured on the falling CKA edge
XLY1  DP   DN   CKAP  CKAN  Y1P  Y1N  IB  VCC  VSS  cml_latch  units=3  $ 0.3 mA a latch
XLY2  Y1P  Y1N  CKAN  CKAP  Y2P  Y2N  IB  VCC  VSS  cml_latch  units=3
XLY3  Y2P  Y2N  CKAP  CKAN  YP   YN   IB  VCC  VSS  cml_latch  units=3

* first stage, newer bit captured on the rising CKA edge
XLX1  DP   DN   CKAN  CKAP  X1P  X1N  IB  VCC  VSS  cml_latch  units=3
XLX2  X1P  X1N  CKAP  CKAN  XP   XN   IB  VCC  VSS  cml_latch  units=3

* second stage on Y, falling then rising CKB capture
XLA1  YP   YN   CKBP  CKBN  A1P  A1N  IB  VCC  VSS  cml_latch  units=3
XLA2  A1P  A1N  CKBN  CKBP  A2P  A2N  IB  VCC  VSS  cml_latch  units=3
XLA3  A2P  A2N  CKBP  CKBN  Q0P  Q0N  IB  VCC  VSS  cml_latch  units=3
XLC1  YP   YN   CKBN  CKBP  C1P  C1N  IB  VCC  VSS  cml_latch  units=3
XLC2  C1P  C1N  CKBP  CKBN  Q2P  Q2N  IB  VCC  VSS  cml_latch  units=3

* second stage on X, falling then rising CKB capture
XLB1  XP   XN   CKBP  CKBN  B1P  B1N  IB  VCC  VSS  cml_latch  units=3
XLB2  B1P  B1N  CKBN  CKBP  B2P  B2N  IB  VCC  VSS  cml_latch  units=3
XLB3  B2P  B2N  CKBP  CKBN  Q1P  Q1N  IB  VCC  VSS  cml_latch  units=3
XLD1  XP   XN   CKBN  CKBP  D1P  D1N  IB  VCC  VSS  cml_latch  units=3
XLD2  D1P  D1N  CKBP  CKBN  Q3P  Q3N  IB  VCC  VSS  cml_latch  units=3

.ends demux_1to4
