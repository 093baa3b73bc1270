*==============================================================================
* dfe_idac.spice    6-bit DLEV current DAC, cascoded sink
*==============================================================================
.subckt dfe_idac OUT D0 D1 D2 D3 D4 D5 VB VC VSS scale=1

*------------------------------------------------------------------------------
* Cascode
*------------------------------------------------------------------------------
XMC   OUT   VC    X    VSS  sg13_hv_nmos  w=40u  l=0.45u  ng=4  m={scale}
+     as=10.6p  ad=7.6p  ps=62.12u  pd=41.52u          $ thick oxide, OUT sits near VCC - 1.3 V

*------------------------------------------------------------------------------
* Binary current cells, unit 12 uA
*------------------------------------------------------------------------------
* One instance per binary weight, so scale=4 makes four DACs in parallel at
* the cost of one. The units copy the DLEV bias diode, nine of
* the same device, so their current follows it over every corner. Short units
* keep the gate charge that a code step pulls from VB small. Four units stay
* on at every code, because a cascode near cut-off at the lowest codes made
* the DAC sweep's operating points need gmin stepping.
XMK   X     VB    VSS  VSS  sg13_lv_nmos  w=1u  l=0.3u  ng=1  m={4*scale}
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u            $ always on
XMU0  X     VB    S0   VSS  sg13_lv_nmos  w=1u  l=0.3u  ng=1  m={scale}
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMS0  S0    D0    VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m={scale}
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMU1  X     VB    S1   VSS  sg13_lv_nmos  w=1u  l=0.3u  ng=1  m={2*scale}
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMS1  S1    D1    VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m={2*scale}
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMU2  X     VB    S2   VSS  sg13_lv_nmos  w=1u  l=0.3u  ng=1  m={4*scale}
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMS2  S2    D2    VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m={4*scale}
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMU3  X     VB    S3   VSS  sg13_lv_nmos  w=1u  l=0.3u  ng=1  m={8*scale}
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMS3  S3    D3    VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m={8*scale}
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMU4  X     VB    S4   VSS  sg13_lv_nmos  w=1u  l=0.3u  ng=1  m={16*scale}
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMS4  S4    D4    VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m={16*scale}
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMU5  X     VB    S5   VSS  sg13_lv_nmos  w=1u  l=0.3u  ng=1  m={32*scale}
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMS5  S5    D5    VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m={32*scale}
+     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

.ends dfe_idac
