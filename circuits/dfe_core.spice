*==============================================================================
* dfe_core.spice    half-rate direct-feedback DFE core with error path
*==============================================================================
.subckt dfe_core INP INN CK8P CK8N H10 H11 H12 H13 H14 H15
+ DLEV0 DLEV1 DLEV2 DLEV3 DLEV4 DLEV5
+ OFSE0 OFSE1 OFSE2 OFSE3 OFSE4 OFSE5 OFSE6
+ OFSO0 OFSO1 OFSO2 OFSO3 OFSO4 OFSO5 OFSO6
+ OFSR0 OFSR1 OFSR2 OFSR3 OFSR4 OFSR5 OFSR6
+ DEP DEN DOP DON EP EN IB VCC VDD VSS

*------------------------------------------------------------------------------
* Bias
*------------------------------------------------------------------------------
XMB   IB    IB    VSS  VSS  sg13_lv_nmos  w=8u  l=1u  ng=1
+     as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u         $ 100 uA unit of every tail and DAC
XRC1  VCC   VC    VSS  rhigh  w=0.5u  l=30u  b=0       $ DAC cascode gate at 0.68 VCC, 9 uA
XRC2  VC    VSS   VSS  rhigh  w=0.5u  l=64u  b=0

*------------------------------------------------------------------------------
* Summers and h1 DACs
*------------------------------------------------------------------------------
* Each half subtracts h1 times the other half's latest decision.
XSE   INP   INN   SEP   SEN   IB  VCC  VSS  dfe_summer
XSO   INP   INN   SOP   SON   IB  VCC  VSS  dfe_summer
XHE   SEP   SEN   DOP   DON   H10 H11 H12 H13 H14 H15  IB  VC  VSS  dfe_h1dac
XHO   SOP   SON   DEP   DEN   H10 H11 H12 H13 H14 H15  IB  VC  VSS  dfe_h1dac

*------------------------------------------------------------------------------
* Even flop, decides on the rising CK8 edge
*------------------------------------------------------------------------------
XEM   SEP   SEN   CK8N  CK8P  EMP  EMN  IB  VCC  VSS  dfe_sampler
XES   EMP   EMN   CK8P  CK8N  DEP  DEN  IB  VCC  VSS  dfe_latch

*------------------------------------------------------------------------------
* Odd flop, decides on the falling CK8 edge
*------------------------------------------------------------------------------
XOM   SOP   SON   CK8P  CK8N  OMP  OMN  IB  VCC  VSS  dfe_sampler
XOS   OMP   OMN   CK8N  CK8P  DOP  DON  IB  VCC  VSS  dfe_latch

*------------------------------------------------------------------------------
* Error path on the even summer, same latency as the even data
*------------------------------------------------------------------------------
XEP   SEP   SEN   ZP    ZN    ZL  IB  VCC  VSS  dfe_errpre
XDL   ZL    DLEV0 DLEV1 DLEV2 DLEV3 DLEV4 DLEV5  IB  VC  VSS  dfe_idac
XRM   ZP    ZN    CK8N  CK8P  RMP  RMN  IB  VCC  VSS  dfe_latch
XRS   RMP   RMN   CK8P  CK8N  EP   EN   IB  VCC  VSS  dfe_latch

*------------------------------------------------------------------------------
* Offset DACs
*------------------------------------------------------------------------------
* The units are copies of the 100 uA bias unit, so the step spreads with the
* rppd loads alone (1.22 over corners) and the 63 steps either way leave room.
* A unit set by VCC less a diode drop across rppd spread by 1.43 over corners.
XOFE  SEP   SEN   OFSE0 OFSE1 OFSE2 OFSE3 OFSE4 OFSE5 OFSE6  IB   VC  VDD  VSS  dfe_ofsdac
+     wu=1.18u  lu=1u                                  $ 14.8 uA, 1 mV a code at tt
XOFO  SOP   SON   OFSO0 OFSO1 OFSO2 OFSO3 OFSO4 OFSO5 OFSO6  IB   VC  VDD  VSS  dfe_ofsdac
+     wu=1.18u  lu=1u

* The error DAC works into the preamp's 300 ohm loads behind its gain of 0.52,
* so its units are long copies of the same bias unit. A PMOS mirror into a
* diode of its own cost the dfe bench its operating points at tt.
XOFR  ZP    ZN    OFSR0 OFSR1 OFSR2 OFSR3 OFSR4 OFSR5 OFSR6  IB   VC  VDD  VSS  dfe_ofsdac
+     wu=0.6u  lu=4.6u                                 $ about 0.95 mV a code

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------
XWSEP SEP   VSS  cparasitic  c=5f                      $ summer to sampler and preamp
XWSEN SEN   VSS  cparasitic  c=5f
XWSOP SOP   VSS  cparasitic  c=5f
XWSON SON   VSS  cparasitic  c=5f
XWDEP DEP   VSS  cparasitic  c=10f                     $ flop to the other half's DAC, 40 um
XWDEN DEN   VSS  cparasitic  c=10f
XWDOP DOP   VSS  cparasitic  c=10f
XWDON DON   VSS  cparasitic  c=10f
XWEMP EMP   VSS  cparasitic  c=3f
XWEMN EMN   VSS  cparasitic  c=3f
XWOMP OMP   VSS  cparasitic  c=3f
XWOMN OMN   VSS  cparasitic  c=3f
XWZP  ZP    VSS  cparasitic  c=3f
XWZN  ZN    VSS  cparasitic  c=3f
XWRMP RMP   VSS  cparasitic  c=3f
XWRMN RMN   VSS  cparasitic  c=3f

.ends dfe_core
