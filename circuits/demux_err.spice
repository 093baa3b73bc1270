*==============================================================================
* demux_err.spice    error line retiming chain, demux output 0
*==============================================================================
.subckt demux_err DP DN CKAP CKAN CKBP CKBN QP QN IB VCC VSS

* bias diode
XMB   IB     IB     VSS  VSS  sg13_lv_nmos  w=4u  l=0.5u  ng=1  m=1
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u                      $ 100 uA unit
XCB   IB     VSS         cap_cmim      w=10u   l=10u               $ 150 fF against clock feedthrough

* Same latches and clock phases as the Q0 path of demux_1to4, so the error
* bit reaches its shifter in the same CKB cycle as even line 0.

* first stage, falling CKA capture
XLY1  DP   DN   CKAP  CKAN  Y1P  Y1N  IB  VCC  VSS  cml_latch  units=3  $ 0.3 mA a latch
XLY2  Y1P  Y1N  CKAN  CKAP  Y2P  Y2N  IB  VCC  VSS  cml_latch  units=3
XLY3  Y2P  Y2N  CKAP  CKAN  YP   YN   IB  VCC  VSS  cml_latch  units=3

* second stage, falling then rising CKB capture
XLA1  YP   YN   CKBP  CKBN  A1P  A1N  IB  VCC  VSS  cml_latch  units=3
XLA2  A1P  A1N  CKBN  CKBP  A2P  A2N  IB  VCC  VSS  cml_latch  units=3
XLA3  A2P  A2N  CKBP  CKBN  QP   QN   IB  VCC  VSS  cml_latch  units=3

.ends demux_err
