*==============================================================================
* cml_div2.spice    CML divide-by-two, two-output and single-output cells
*==============================================================================
.subckt cml_div2 CKP CKN QEP QEN QOP QON IB VCC VSS

* bias diode
XMB   IB     IB     VSS  VSS  sg13_lv_nmos  w=4u  l=0.5u  ng=1  m=1
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u                      $ 100 uA unit
XCB   IB     VSS         cap_cmim      w=10u   l=10u               $ 150 fF against clock feedthrough

* latch O changes after rising CK, latch E after falling CK
* The inversion sits at the input of latch E, so QO lags QE by a quarter
* of its period and the odd demux meets CK2 with setup rather than hold.
XLO   EP  EN  CKP  CKN  OP  ON  IB  VCC  VSS  cml_latch  units=5  $ 0.5 mA, keeps CK8 to CK4E near the flop delay
XLE   ON  OP  CKN  CKP  EP  EN  IB  VCC  VSS  cml_latch  units=5

* start-up offset
* The loop has a balanced operating point that a noiseless simulation can
* hold, so a 12 uA bleed unbalances latch E by about 12 mV.
XROFF EN     VSS    VSS  rhigh         w=0.5u  l=60u    b=0        $ 195 kohm

* QE followers
XQFE1 VCC    EP     QEP  VSS  npn13G2  Nx=1
XQFE2 VCC    EN     QEN  VSS  npn13G2  Nx=1
XRFE1 QEP    SEP    VSS  rppd          w=1u    l=4.0u   b=0  m=1   $ 0.6 V drop keeps the sink Vds under 1.3 V
XRFE2 QEN    SEN    VSS  rppd          w=1u    l=4.0u   b=0  m=1
XMFE1 SEP    IB     VSS  VSS  sg13_lv_nmos  w=4u  l=0.5u  ng=1  m=5
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u                      $ 0.5 mA, two demux first stages and a divider
XMFE2 SEN    IB     VSS  VSS  sg13_lv_nmos  w=4u  l=0.5u  ng=1  m=5
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* QO followers
XQFO1 VCC    OP     QOP  VSS  npn13G2  Nx=1
XQFO2 VCC    ON     QON  VSS  npn13G2  Nx=1
XRFO1 QOP    SOP    VSS  rppd          w=1u    l=6.9u   b=0  m=1   $ 0.6 V drop
XRFO2 QON    SON    VSS  rppd          w=1u    l=6.9u   b=0  m=1
XMFO1 SOP    IB     VSS  VSS  sg13_lv_nmos  w=4u  l=0.5u  ng=1  m=3
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u                      $ 0.3 mA, one demux first stage
XMFO2 SON    IB     VSS  VSS  sg13_lv_nmos  w=4u  l=0.5u  ng=1  m=3
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

.ends cml_div2

*==============================================================================
* Single-output variant
*==============================================================================
* The second divider drives CK2 from latch E alone, so latch O keeps no
* followers. QE toggles on falling CK edges only and keeps its 50% duty cycle
* with latch O loaded by latch E's data pair alone.
.subckt cml_div2_single CKP CKN QEP QEN IB VCC VSS

* bias diode
XMB   IB     IB     VSS  VSS  sg13_lv_nmos  w=4u  l=0.5u  ng=1  m=1
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u                      $ 100 uA unit
XCB   IB     VSS         cap_cmim      w=10u   l=10u               $ 150 fF against clock feedthrough

* latch O changes after rising CK, latch E after falling CK
XLO   EP  EN  CKP  CKN  OP  ON  IB  VCC  VSS  cml_latch  units=5  $ 0.5 mA, as cml_div2
XLE   ON  OP  CKN  CKP  EP  EN  IB  VCC  VSS  cml_latch  units=5

* start-up offset
XROFF EN     VSS    VSS  rhigh         w=0.5u  l=60u    b=0        $ 195 kohm, 12 uA

* QE followers
XQFE1 VCC    EP     QEP  VSS  npn13G2  Nx=1
XQFE2 VCC    EN     QEN  VSS  npn13G2  Nx=1
XRFE1 QEP    SEP    VSS  rppd          w=1u    l=4.0u   b=0  m=1   $ 0.6 V drop keeps the sink Vds under 1.3 V
XRFE2 QEN    SEN    VSS  rppd          w=1u    l=4.0u   b=0  m=1
XMFE1 SEP    IB     VSS  VSS  sg13_lv_nmos  w=4u  l=0.5u  ng=1  m=5
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u                      $ 0.5 mA, three demux second stages and a shifter
XMFE2 SEN    IB     VSS  VSS  sg13_lv_nmos  w=4u  l=0.5u  ng=1  m=5
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

.ends cml_div2_single
