*==============================================================================
* dfe_ofsdac.spice    7-bit sign-magnitude offset current DAC
*==============================================================================
.subckt dfe_ofsdac OUTP OUTN D0 D1 D2 D3 D4 D5 D6 VR VH VSS

*------------------------------------------------------------------------------
* Sign
*------------------------------------------------------------------------------
* D6 low puts GA at VH and GB low, so the magnitude is pulled from OUTN and a
* positive code raises OUTP - OUTN. Exactly one gate is pulled down at either
* sign, so VH carries the same load at every code.
XRGA  VH    GA    VSS  rhigh  w=1u  l=140u  b=0       $ 200 kohm
XRGB  VH    GB    VSS  rhigh  w=1u  l=140u  b=0
XMGA  GA    D6    VSS  VSS  sg13_hv_nmos  w=1u  l=0.45u  ng=1
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMGB  GB    GA    VSS  VSS  sg13_hv_nmos  w=1u  l=0.45u  ng=1
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* The gate that is high steers every cell's current, so the sign never
* switches a node near VCC.
XMCA  OUTN  GA    X    VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=2
+     as=5.3p  ad=3.8p  ps=31.06u  pd=20.76u          $ X near the bias diode's level at mid-scale
XMCB  OUTP  GB    X    VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=2
+     as=5.3p  ad=3.8p  ps=31.06u  pd=20.76u

*------------------------------------------------------------------------------
* Magnitude
*------------------------------------------------------------------------------
* Each switch sits above its cell, so a cell's source is at VSS as its bias
* diode's is. The bleeder holds X below 1 V at magnitude 0, where every cell is
* off and X would float towards VH. It carries about 1% of a step, so +0 and
* -0 differ by about 2% of one, and the step from -1 to +0 stays within the
* largest step of the code range.
XMK   X     VR    VSS  VSS  sg13_lv_nmos  w=0.15u  l=40u  ng=1
+     as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XMS0  X     D0    S0   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
+     as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMU0  S0    VR    VSS  VSS  sg13_lv_nmos  w=1u  l=2u  ng=1
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMS1  X     D1    S1   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  m=2
+     as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMU1  S1    VR    VSS  VSS  sg13_lv_nmos  w=1u  l=2u  ng=1  m=2
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMS2  X     D2    S2   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  m=4
+     as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMU2  S2    VR    VSS  VSS  sg13_lv_nmos  w=1u  l=2u  ng=1  m=4
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMS3  X     D3    S3   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  m=8
+     as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMU3  S3    VR    VSS  VSS  sg13_lv_nmos  w=1u  l=2u  ng=1  m=8
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMS4  X     D4    S4   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  m=16
+     as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMU4  S4    VR    VSS  VSS  sg13_lv_nmos  w=1u  l=2u  ng=1  m=16
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMS5  X     D5    S5   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  m=32
+     as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMU5  S5    VR    VSS  VSS  sg13_lv_nmos  w=1u  l=2u  ng=1  m=32
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

.ends dfe_ofsdac
