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
XRC1  VCC   VC    VSS  rhigh  w=1u  l=6u     b=0       $ DAC cascode gate at 0.68 VCC, 90 uA
XRC2  VC    VSS   VSS  rhigh  w=1u  l=12.8u  b=0       $ stiff against the code steps

* DLEV units are short, so they get a bias diode of their own length. Against
* the 1 um diode above their current spread 2 to 1 over the corners. Their
* cascode gate VCL sits one cascode Vgs above the diode, so the units work at
* the diode's own Vds. Under VC their drains sat 0.28 V above it at ff_cold,
* and DIBL put the full scale 31% above that of ss_cold.
XMLN  NPL   IB    VSS  VSS  sg13_lv_nmos  w=8.64u  l=1u  ng=1
+     as=2.94p  ad=2.94p  ps=17.96u  pd=17.96u         $ 108 uA, DLEV top 1.3 main cursors at ff_cold
XMLK  NPC   VC    NPL  VSS  sg13_hv_nmos  w=8u  l=0.45u  ng=1
+     as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u         $ holds XMLN under 0.8 V
XMLP  NPC   NPC   VCC  VCC  sg13_hv_pmos  w=16u  l=1u  ng=2
+     as=5.44p  ad=5.44p  ps=33.4u  pd=33.4u
XMLQ  VCL   NPC   VCC  VCC  sg13_hv_pmos  w=16u  l=1u  ng=2
+     as=5.44p  ad=5.44p  ps=33.4u  pd=33.4u
XMLR  VCL   VCL   VBL  VSS  sg13_hv_nmos  w=6u  l=0.45u  ng=1
+     as=2.04p  ad=2.04p  ps=12.68u  pd=12.68u         $ DAC cascode density near code 63
XMLB  VBL   VBL   VSS  VSS  sg13_lv_nmos  w=1u  l=0.3u  ng=1  m=9
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u            $ nine DLEV units, 12 uA each

* DAC bias decoupling, MIM to each node's own rail. The cascode gates couple
* the data into VC, which moved 50 mV peak to peak on the divider alone.
XCVC0 VC    VSS   cap_cmim  w=36.5u  l=36.5u           $ 8 pF in four
XCVC1 VC    VSS   cap_cmim  w=36.5u  l=36.5u
XCVC2 VC    VSS   cap_cmim  w=36.5u  l=36.5u
XCVC3 VC    VSS   cap_cmim  w=36.5u  l=36.5u
XCNP  NPC   VCC   cap_cmim  w=25.8u  l=25.8u           $ 1 pF, mirror gate to its source rail
XCVL  VCL   VSS   cap_cmim  w=25.8u  l=25.8u           $ 1 pF
XCVB0 VBL   VSS   cap_cmim  w=25.8u  l=25.8u           $ 2 pF in two, mirror gate of the DLEV units
XCVB1 VBL   VSS   cap_cmim  w=25.8u  l=25.8u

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
XEP   SEP   SEN   ZP    ZN    ZL    ZI  IB  VCC  VSS  dfe_errpre

* Four DACs in parallel give 3.0 mA at code 63, 393 mV across the 130 ohm
* degeneration. The other emitter carries their cascode drains and always-on
* units alone, which is the load the four idle copies used to put there.
XDL0  ZL    DLEV0 DLEV1 DLEV2 DLEV3 DLEV4 DLEV5  VBL  VCL VSS  dfe_idac  scale=4
XDIC  ZI    VCL   XI   VSS  sg13_hv_nmos  w=40u  l=0.45u  ng=4  m=4
+     as=10.6p  ad=7.6p  ps=62.12u  pd=41.52u          $ four DAC cascodes
XDIK  XI    VBL   VSS  VSS  sg13_lv_nmos  w=1u  l=0.3u  ng=1  m=16
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u            $ four DACs' always-on units

* The error master is a data sampler behind the preamp. Its clock comes through
* a stage that delays it as the preamp delays the summer output.
XCKR  CK8N  CK8P  CKRP  CKRN  IB  VCC  VSS  dfe_errclk
XRM   ZP    ZN    CKRP  CKRN  RMP  RMN  IB  VCC  VSS  dfe_sampler
XRS   RMP   RMN   CK8P  CK8N  EP   EN   IB  VCC  VSS  dfe_latch

*------------------------------------------------------------------------------
* Offset DACs
*------------------------------------------------------------------------------
* The unit current is the voltage across XORS over its rppd, so the step
* follows the rppd loads it works into and spreads with VCC alone. OA is a
* divider of VCC, less the drop of a fixed copy of the bias unit at the tap.
* That share of the step grows where rppd is high and VCC low, which takes the
* spread of the full scale over the corners from 1.19 to 1.17.
XORA  VCC   OA    VSS  rppd  w=1u  l=70u    b=0
XORB  OA    OF    VSS  rppd  w=1u  l=60u    b=0
XORC  OF    VSS   VSS  rppd  w=1u  l=45u    b=0
XOMF  OF    IB    VSS  VSS  sg13_lv_nmos  w=2u  l=1u  ng=1
+     as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u            $ 25 uA copy

* OT follows OA, because XOP0 and XOM1 carry the same current density and so
* drop the same Vsg.
XOP0  OW    OW    OA   OA   sg13_hv_pmos  w=5u  l=0.5u  ng=1
+     as=1.7p  ad=1.7p  ps=10.68u  pd=10.68u
XOMS  OW    VRO   VSS  VSS  sg13_lv_nmos  w=1u  l=2u  ng=1
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u            $ one unit
XORS  VCC   OT    VSS  rppd  w=1u  l=33.2u  b=0       $ 8.6 kohm sets the unit
XOM1  VRO   OW    OT   OT   sg13_hv_pmos  w=5u  l=0.5u  ng=1  m=8
+     as=1.7p  ad=1.7p  ps=10.68u  pd=10.68u
XOMD  VRO   VRO   VSS  VSS  sg13_lv_nmos  w=1u  l=2u  ng=1  m=8
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u            $ eight units, 11 uA each at tt

* The error DAC works into 200 ohm behind a gain near 1.2, so its units run at
* 5/9 of the summers' unit current from a diode of their own.
XOM2  VRR   OW    OT   OT   sg13_hv_pmos  w=5u  l=0.5u  ng=1  m=5
+     as=1.7p  ad=1.7p  ps=10.68u  pd=10.68u
XOMR  VRR   VRR   VSS  VSS  sg13_lv_nmos  w=1u  l=2u  ng=1  m=9
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* Sign gate level, one cascode Vgs above a unit diode, so that the cells' drains
* sit near the bias diodes' level at mid-scale.
XORH  VCC   VHO   VSS  rhigh  w=1u  l=9u     b=0
XOHC  VHO   VHO   VZO  VSS  sg13_hv_nmos  w=4u  l=0.45u  ng=1
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XOHD  VZO   VZO   VSS  VSS  sg13_lv_nmos  w=1u  l=2u  ng=1  m=4
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* Offset DAC bias decoupling, MIM to VSS, on which every unit's source sits.
* Without it VHO, about 12 kohm of rhigh above a diode pair, moved 1.6 mV peak
* to peak with the data coupled through the sign gates' resistors.
XCRO  VRO   VSS   cap_cmim  w=36.5u  l=36.5u           $ 2 pF, unit gate of the even and odd DACs
XCRR  VRR   VSS   cap_cmim  w=36.5u  l=36.5u           $ 2 pF, unit gate of the error DAC
XCHO  VHO   VSS   cap_cmim  w=36.5u  l=36.5u           $ 2 pF, sign gate level

XOFE  SEP   SEN   OFSE0 OFSE1 OFSE2 OFSE3 OFSE4 OFSE5 OFSE6  VRO  VHO  VSS  dfe_ofsdac
XOFO  SOP   SON   OFSO0 OFSO1 OFSO2 OFSO3 OFSO4 OFSO5 OFSO6  VRO  VHO  VSS  dfe_ofsdac
XOFR  ZP    ZN    OFSR0 OFSR1 OFSR2 OFSR3 OFSR4 OFSR5 OFSR6  VRR  VHO  VSS  dfe_ofsdac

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
XWCKP CKRP  VSS  cparasitic  c=3f
XWCKN CKRN  VSS  cparasitic  c=3f
XWRMP RMP   VSS  cparasitic  c=3f
XWRMN RMN   VSS  cparasitic  c=3f

.ends dfe_core
