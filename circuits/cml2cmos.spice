*==============================================================================
* cml2cmos.spice    CML to 1.2 V CMOS level shifter
*==============================================================================
.subckt cml2cmos INP INN OUT IB VCC VDD VSS

* bias
XMB     IB     IB     VSS    VSS    sg13_hv_nmos  w=20u    l=0.9u   ng=1
+       as=6.8p     ad=6.8p     ps=40.68u   pd=40.68u         $ 100 uA diode
XMT     TAIL   IB     VSS    VSS    sg13_hv_nmos  w=16u    l=0.9u   ng=1
+       as=5.44p    ad=5.44p    ps=32.68u   pd=32.68u         $ 80 uA tail
XMS     PBIAS  IB     VSS    VSS    sg13_hv_nmos  w=4u     l=0.9u   ng=1
+       as=1.36p    ad=1.36p    ps=8.68u    pd=8.68u          $ 20 uA
XMPB    PBIAS  PBIAS  VCC    VCC    sg13_lv_pmos  w=0.8u   l=0.5u   ng=1
+       as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u          $ 1:5 to the fold sources
XMR     CASC1  IB     VSS    VSS    sg13_hv_nmos  w=4u     l=0.9u   ng=1
+       as=1.36p    ad=1.36p    ps=8.68u    pd=8.68u          $ 20 uA replica
XRR     VCC    REPL   VSS    rppd   w=1u  l=85u  b=0          $ fold nodes near VCC - 0.45 V
XMRP    CASC1  CASC1  REPL   VCC    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u          $ cascode density at 60 uA
XRG     VDD    CASC2  VSS    rhigh  w=1u  l=40u  b=0          $ about 10 uA
XMG     CASC2  CASC2  VSS    VSS    sg13_lv_nmos  w=1u     l=0.5u   ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u          $ second cascode gate near 0.5 V

* input pair
* Thick oxide takes any input common mode from VCC - 1.1 V to VCC, so the
* same cell serves the upper-level data lines and the clock-level CK2.
XM1     FOLDP  INP    TAIL   VSS    sg13_hv_nmos  w=10u    l=0.45u  ng=1
+       as=3.4p     ad=3.4p     ps=20.68u   pd=20.68u
XM2     FOLDN  INN    TAIL   VSS    sg13_hv_nmos  w=10u    l=0.45u  ng=1
+       as=3.4p     ad=3.4p     ps=20.68u   pd=20.68u

* folded cascodes
* Two thin-oxide cascodes in series share the drop from the fold node to the
* 1.2 V side, so no device sees more than 1.1 V. Each keeps 20 uA when its
* pair side is on, so a fold node never starves.
XMSP    FOLDP  PBIAS  VCC    VCC    sg13_lv_pmos  w=4u     l=0.5u   ng=1
+       as=1.36p    ad=1.36p    ps=8.68u    pd=8.68u          $ 100 uA source
XMSN    FOLDN  PBIAS  VCC    VCC    sg13_lv_pmos  w=4u     l=0.5u   ng=1
+       as=1.36p    ad=1.36p    ps=8.68u    pd=8.68u          $ 100 uA source
XMCP    MIDP   CASC1  FOLDP  VCC    sg13_lv_pmos  w=3u     l=0.13u  ng=1
+       as=1.02p    ad=1.02p    ps=6.68u    pd=6.68u
XMCN    MIDN   CASC1  FOLDN  VCC    sg13_lv_pmos  w=3u     l=0.13u  ng=1
+       as=1.02p    ad=1.02p    ps=6.68u    pd=6.68u
XMEP    SUM    CASC2  MIDP   MIDP   sg13_lv_pmos  w=3u     l=0.13u  ng=1
+       as=1.02p    ad=1.02p    ps=6.68u    pd=6.68u          $ sources into the summing node
XMEN    MIRR   CASC2  MIDN   MIDN   sg13_lv_pmos  w=3u     l=0.13u  ng=1
+       as=1.02p    ad=1.02p    ps=6.68u    pd=6.68u

* mirror, sinks from the summing node
XMDN    MIRR   MIRR   VSS    VSS    sg13_lv_nmos  w=3u     l=0.13u  ng=1
+       as=1.02p    ad=1.02p    ps=6.68u    pd=6.68u
XMNN    SUM    MIRR   VSS    VSS    sg13_lv_nmos  w=3u     l=0.13u  ng=1
+       as=1.02p    ad=1.02p    ps=6.68u    pd=6.68u          $ 1:1, standing currents cancel

* transimpedance stage
XRF     AMP    SUM    VSS    rppd   w=1u  l=45u  b=0          $ 12 kohm
XMAN    AMP    SUM    VSS    VSS    sg13_lv_nmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u          $ self-biased at its threshold
XMAP    AMP    SUM    VDD    VDD    sg13_lv_pmos  w=4u     l=0.13u  ng=1
+       as=1.36p    ad=1.36p    ps=8.68u    pd=8.68u

* output
XMBN    DRV    AMP    VSS    VSS    sg13_lv_nmos  w=1.5u   l=0.13u  ng=1
+       as=0.51p    ad=0.51p    ps=3.68u    pd=3.68u
XMBP    DRV    AMP    VDD    VDD    sg13_lv_pmos  w=3u     l=0.13u  ng=1
+       as=1.02p    ad=1.02p    ps=6.68u    pd=6.68u
XMON    OUT    DRV    VSS    VSS    sg13_lv_nmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u          $ capture8 input and 20 fF
XMOP    OUT    DRV    VDD    VDD    sg13_lv_pmos  w=4u     l=0.13u  ng=1
+       as=1.36p    ad=1.36p    ps=8.68u    pd=8.68u

.ends cml2cmos
