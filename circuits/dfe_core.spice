*==============================================================================
* dfe_core.spice    half-rate direct-feedback DFE core with error path
*==============================================================================
.subckt dfe_core INP INN CK8P CK8N H10 H11 H12 H13 H14 H15
+ DLEV0 DLEV1 DLEV2 DLEV3 DLEV4 DLEV5 DEP DEN DOP DON EP EN IB VCC VDD VSS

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
