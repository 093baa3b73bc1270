*==============================================================================
* dfe_ofsdac.spice    7-bit sign-magnitude offset current DAC
*==============================================================================
.subckt dfe_ofsdac OUTP OUTN D0 D1 D2 D3 D4 D5 D6 VR VC VDD VSS  wu=1.18u  lu=1u

*------------------------------------------------------------------------------
* Sign
*------------------------------------------------------------------------------
* D6 low pulls the magnitude from OUTN, so a positive code raises OUTP - OUTN.
XMIP  D6B   D6    VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMIN  D6B   D6    VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
+     as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

*------------------------------------------------------------------------------
* Positive half, pulls from OUTN
*------------------------------------------------------------------------------
* Each side has its own cascode and cells, so the sign never switches a node
* near VCC. A cell conducts only with its magnitude bit and its sign switch on,
* and every cell has its own switches, so the unit does not move with the code.
* The unit's size (wu, lu) is set by the instance against the diode it mirrors.
* Eight units on each side are always on. Without them a side at code 0 lets its
* cascode source float up, and one unit then takes nanoseconds to pull it back,
* and with fewer the cascode source still settles over more than a period.
XMCP  OUTN  VC    XP    VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=2
+     as=5.3p  ad=3.8p  ps=31.06u  pd=20.76u          $ X above 0.3 V at full scale
XMKP  XP    VR    VSS   VSS  sg13_lv_nmos  w={wu}  l={lu}  ng=1  m=8
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMUP0 XP    VR    UP0   VSS  sg13_lv_nmos  w={wu}  l={lu}  ng=1
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMBP0 UP0   D0    WP0   VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMSP0 WP0   D6B   VSS   VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMUP1 XP    VR    UP1   VSS  sg13_lv_nmos  w={wu}  l={lu}  ng=1  m=2
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMBP1 UP1   D1    WP1   VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=2
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMSP1 WP1   D6B   VSS   VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=2
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMUP2 XP    VR    UP2   VSS  sg13_lv_nmos  w={wu}  l={lu}  ng=1  m=4
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMBP2 UP2   D2    WP2   VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=4
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMSP2 WP2   D6B   VSS   VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=4
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMUP3 XP    VR    UP3   VSS  sg13_lv_nmos  w={wu}  l={lu}  ng=1  m=8
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMBP3 UP3   D3    WP3   VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=8
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMSP3 WP3   D6B   VSS   VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=8
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMUP4 XP    VR    UP4   VSS  sg13_lv_nmos  w={wu}  l={lu}  ng=1  m=16
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMBP4 UP4   D4    WP4   VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=16
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMSP4 WP4   D6B   VSS   VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=16
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMUP5 XP    VR    UP5   VSS  sg13_lv_nmos  w={wu}  l={lu}  ng=1  m=32
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMBP5 UP5   D5    WP5   VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=32
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMSP5 WP5   D6B   VSS   VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=32
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

*------------------------------------------------------------------------------
* Negative half, pulls from OUTP
*------------------------------------------------------------------------------
XMCN  OUTP  VC    XN    VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=2
+     as=5.3p  ad=3.8p  ps=31.06u  pd=20.76u          $ X above 0.3 V at full scale
XMKN  XN    VR    VSS   VSS  sg13_lv_nmos  w={wu}  l={lu}  ng=1  m=8
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMUN0 XN    VR    UN0   VSS  sg13_lv_nmos  w={wu}  l={lu}  ng=1
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMBN0 UN0   D0    WN0   VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMSN0 WN0   D6    VSS   VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMUN1 XN    VR    UN1   VSS  sg13_lv_nmos  w={wu}  l={lu}  ng=1  m=2
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMBN1 UN1   D1    WN1   VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=2
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMSN1 WN1   D6    VSS   VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=2
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMUN2 XN    VR    UN2   VSS  sg13_lv_nmos  w={wu}  l={lu}  ng=1  m=4
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMBN2 UN2   D2    WN2   VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=4
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMSN2 WN2   D6    VSS   VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=4
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMUN3 XN    VR    UN3   VSS  sg13_lv_nmos  w={wu}  l={lu}  ng=1  m=8
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMBN3 UN3   D3    WN3   VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=8
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMSN3 WN3   D6    VSS   VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=8
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMUN4 XN    VR    UN4   VSS  sg13_lv_nmos  w={wu}  l={lu}  ng=1  m=16
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMBN4 UN4   D4    WN4   VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=16
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMSN4 WN4   D6    VSS   VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=16
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMUN5 XN    VR    UN5   VSS  sg13_lv_nmos  w={wu}  l={lu}  ng=1  m=32
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMBN5 UN5   D5    WN5   VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=32
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMSN5 WN5   D6    VSS   VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=32
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

.ends dfe_ofsdac
