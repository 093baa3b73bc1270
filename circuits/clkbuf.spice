*==============================================================================
* clkbuf.spice    8 GHz CML clock buffer, two clock-level outputs
*==============================================================================
.subckt clkbuf CKINP CKINN CK8P CK8N CKDP CKDN IB VCC VSS

* termination
XRTP  CKINP  CM     VSS  rppd          w=4u    l=0.5u   b=0        $ 50 ohm
XRTN  CKINN  CM     VSS  rppd          w=4u    l=0.5u   b=0
XCCM  CM     VCC         cap_cmim      w=25u   l=25u               $ 0.9 pF, holds the centre tap

* bias diode
XMB   IB     IB     VSS  VSS  sg13_lv_nmos  w=4u  l=0.5u  ng=1  m=1
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u                      $ 100 uA unit

* limiting stage
XRLP  VCC    BN     VSS  rppd          w=1u    l=1u     b=0  m=2   $ 160 ohm, 300 mV at 1.9 mA
XRLN  VCC    BP     VSS  rppd          w=1u    l=1u     b=0  m=2
XQ1   BN     CKINP  ET   VSS  npn13G2  Nx=1
XQ2   BP     CKINN  ET   VSS  npn13G2  Nx=1
XRT   ET     ST     VSS  rppd          w=1u    l=1u     b=0  m=1   $ 0.6 V drop keeps the sink Vds under 1.3 V
XMT   ST     IB     VSS  VSS  sg13_lv_nmos  w=4u  l=0.5u  ng=1  m=19
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u                      $ 1.9 mA

* CK8 followers
XQF1  VCC    BP     CK8P VSS  npn13G2  Nx=1
XQF2  VCC    BN     CK8N VSS  npn13G2  Nx=1
XRF1  CK8P   SF1    VSS  rppd          w=1u    l=1.6u   b=0  m=2   $ 0.6 V drop
XRF2  CK8N   SF2    VSS  rppd          w=1u    l=1.6u   b=0  m=2
XMF1  SF1    IB     VSS  VSS  sg13_lv_nmos  w=4u  l=0.5u  ng=1  m=25
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u                      $ 2.5 mA, six latch clock pairs and wire
XMF2  SF2    IB     VSS  VSS  sg13_lv_nmos  w=4u  l=0.5u  ng=1  m=25
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* CKD followers
XQD1  VCC    BP     CKDP VSS  npn13G2  Nx=1
XQD2  VCC    BN     CKDN VSS  npn13G2  Nx=1
XRD1  CKDP   SD1    VSS  rppd          w=1u    l=3.1u   b=0  m=1   $ 0.6 V drop
XRD2  CKDN   SD2    VSS  rppd          w=1u    l=3.1u   b=0  m=1
XMD1  SD1    IB     VSS  VSS  sg13_lv_nmos  w=4u  l=0.5u  ng=1  m=7
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u                      $ 0.7 mA, one divider
XMD2  SD2    IB     VSS  VSS  sg13_lv_nmos  w=4u  l=0.5u  ng=1  m=7
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

.ends clkbuf
