*==============================================================================
* dfe_h1dac.spice    6-bit h1 current DAC with steering pair
*==============================================================================
.subckt dfe_h1dac OUTP OUTN DP DN H0 H1 H2 H3 H4 H5 VB VC VSS

*------------------------------------------------------------------------------
* Steering pair
*------------------------------------------------------------------------------
* A decided 1 (DP high) pulls OUTP down, so the summer gives y = x - h1 d.
XQA   OUTP  DP    EH   VSS  npn13G2  Nx=1            $ 1.2 mA at full scale
XQB   OUTN  DN    EH   VSS  npn13G2  Nx=1

*------------------------------------------------------------------------------
* Cascode
*------------------------------------------------------------------------------
XMC   EH    VC    X    VSS  sg13_hv_nmos  w=40u  l=0.45u  ng=4
+     as=10.6p  ad=7.6p  ps=62.12u  pd=41.52u          $ thick oxide, EH sits near VCC - 0.9 V

*------------------------------------------------------------------------------
* Binary current cells, unit 19 uA
*------------------------------------------------------------------------------
* The unit is narrower than the 8 um bias device, so its width was set by
* simulation to 1.2 mA at code 63 (typical corner).
XMU0  X     VB    S0   VSS  sg13_lv_nmos  w=2.08u  l=1u  ng=1
+     as=0.7072p  ad=0.7072p  ps=4.84u  pd=4.84u
XMS0  S0    H0    VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMU1  X     VB    S1   VSS  sg13_lv_nmos  w=2.08u  l=1u  ng=1  m=2
+     as=0.7072p  ad=0.7072p  ps=4.84u  pd=4.84u
XMS1  S1    H1    VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=2
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMU2  X     VB    S2   VSS  sg13_lv_nmos  w=2.08u  l=1u  ng=1  m=4
+     as=0.7072p  ad=0.7072p  ps=4.84u  pd=4.84u
XMS2  S2    H2    VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=4
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMU3  X     VB    S3   VSS  sg13_lv_nmos  w=2.08u  l=1u  ng=1  m=8
+     as=0.7072p  ad=0.7072p  ps=4.84u  pd=4.84u
XMS3  S3    H3    VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=8
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMU4  X     VB    S4   VSS  sg13_lv_nmos  w=2.08u  l=1u  ng=1  m=16
+     as=0.7072p  ad=0.7072p  ps=4.84u  pd=4.84u
XMS4  S4    H4    VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=16
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMU5  X     VB    S5   VSS  sg13_lv_nmos  w=2.08u  l=1u  ng=1  m=32
+     as=0.7072p  ad=0.7072p  ps=4.84u  pd=4.84u
XMS5  S5    H5    VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=32
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

.ends dfe_h1dac
