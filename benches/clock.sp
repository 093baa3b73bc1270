Lair-rx clock and demux testbench: demux and capture margins, PH delay
*==============================================================================
* clock.sp    clock path, dividers, demux and capture row
*==============================================================================
.include circuits/cml_div2.spice
.include circuits/demux_1to4.spice
.include circuits/demux_err.spice

*------------------------------------------------------------------------------
* Supplies and bias, ramped over 2 ns
*------------------------------------------------------------------------------
* The run starts from zero (uic), because no operating point converges at
* ss_hot. Every source ramps with VCC, and the clock starts at 4 ns.
VCC     vcc     0  PWL(0 0 2n {vdd})
VDD     vcmos   0  PWL(0 0 2n {vdd_cmos})

IBCLK   vcc  ibclk   PWL(0 0 2n 100u)
IBDIV1  vcc  ibdiv1  PWL(0 0 2n 100u)
IBDIV2  vcc  ibdiv2  PWL(0 0 2n 100u)
IBDMXE  vcc  ibdmxe  PWL(0 0 2n 100u)
IBDMXO  vcc  ibdmxo  PWL(0 0 2n 100u)
IBDMXR  vcc  ibdmxr  PWL(0 0 2n 100u)
IBL0    vcc  ibl0    PWL(0 0 2n 100u)
IBL1    vcc  ibl1    PWL(0 0 2n 100u)
IBL2    vcc  ibl2    PWL(0 0 2n 100u)
IBL3    vcc  ibl3    PWL(0 0 2n 100u)
IBL4    vcc  ibl4    PWL(0 0 2n 100u)
IBL5    vcc  ibl5    PWL(0 0 2n 100u)
IBL6    vcc  ibl6    PWL(0 0 2n 100u)
IBL7    vcc  ibl7    PWL(0 0 2n 100u)
IBLE    vcc  ible    PWL(0 0 2n 100u)
IBLCK   vcc  iblck   PWL(0 0 2n 100u)
IBDFE   vcc  ibdfe   PWL(0 0 2n 2m)

*------------------------------------------------------------------------------
* CKIN, 8 GHz through 50 ohm a side, 20 ps edges, first rising edge at 4 ns
*------------------------------------------------------------------------------
VCKCM   ckcm    0     PWL(0 0 2n {vdd-0.4})
VCKP    cksp    ckcm  PULSE(-0.3 0.3 4n 20p 20p 42.5p 125p)
VCKN    cksn    ckcm  PULSE(0.3 -0.3 4n 20p 20p 42.5p 125p)
RCKP    cksp    ckinp 50
RCKN    cksn    ckinn 50

*------------------------------------------------------------------------------
* Data: PRBS7 at 8 Gb/s into each DFE flop
*------------------------------------------------------------------------------
* Each demux input is driven by the DFE's own flop, a dfe_sampler and a
* dfe_latch clocked by CK8 as in dfe_core, so the data edges follow the clock
* buffer at every corner. The sources stand in for the summer and error preamp
* outputs, at their load resistance, and change midway between the sampling
* edges of their flop. The error flop gets the even pattern, so the error line
* must match line 0 edge for edge.
.subckt prbs7 OUTP OUTN REF shift=0
* x^7 + x^6 + 1, one period repeated from shift on
VP OUTP REF PWL(0p 0.075 125p 0.075 150p -0.075 875p -0.075 900p 0.075
+ 1000p 0.075 1025p -0.075 1625p -0.075 1650p 0.075 1875p 0.075 1900p -0.075
+ 2375p -0.075 2400p 0.075 2500p 0.075 2525p -0.075 2625p -0.075 2650p 0.075
+ 2750p 0.075 2775p -0.075 3125p -0.075 3150p 0.075 3625p 0.075 3650p -0.075
+ 3875p -0.075 3900p 0.075 4000p 0.075 4025p -0.075 4375p -0.075 4400p 0.075
+ 4500p 0.075 4525p -0.075 4625p -0.075 4650p 0.075 4875p 0.075 4900p -0.075
+ 5125p -0.075 5150p 0.075 5500p 0.075 5525p -0.075 5625p -0.075 5650p 0.075
+ 5750p 0.075 5775p -0.075 5875p -0.075 5900p 0.075 6000p 0.075 6025p -0.075
+ 6250p -0.075 6275p 0.075 6875p 0.075 6900p -0.075 7000p -0.075 7025p 0.075
+ 7125p 0.075 7150p -0.075 7625p -0.075 7650p 0.075 8000p 0.075 8025p -0.075
+ 8375p -0.075 8400p 0.075 8500p 0.075 8525p -0.075 8750p -0.075 8775p 0.075
+ 8875p 0.075 8900p -0.075 9125p -0.075 9150p 0.075 9375p 0.075 9400p -0.075
+ 9500p -0.075 9525p 0.075 9750p 0.075 9775p -0.075 9875p -0.075 9900p 0.075
+ 10000p 0.075 10025p -0.075 10125p -0.075 10150p 0.075 10375p 0.075
+ 10400p -0.075 10500p -0.075 10525p 0.075 11000p 0.075 11025p -0.075
+ 11125p -0.075 11150p 0.075 11375p 0.075 11400p -0.075 11750p -0.075
+ 11775p 0.075 12000p 0.075 12025p -0.075 12125p -0.075 12150p 0.075
+ 12250p 0.075 12275p -0.075 12500p -0.075 12525p 0.075 12625p 0.075
+ 12650p -0.075 12750p -0.075 12775p 0.075 13125p 0.075 13150p -0.075
+ 13250p -0.075 13275p 0.075 13625p 0.075 13650p -0.075 13875p -0.075
+ 13900p 0.075 14125p 0.075 14150p -0.075 14375p -0.075 14400p 0.075
+ 14500p 0.075 14525p -0.075 14625p -0.075 14650p 0.075 14750p 0.075
+ 14775p -0.075 14875p -0.075 14900p 0.075 15000p 0.075 15025p -0.075
+ 15125p -0.075 15150p 0.075 15875p 0.075) r=0 td={shift}
VN OUTN REF PWL(0p -0.075 125p -0.075 150p 0.075 875p 0.075 900p -0.075
+ 1000p -0.075 1025p 0.075 1625p 0.075 1650p -0.075 1875p -0.075 1900p 0.075
+ 2375p 0.075 2400p -0.075 2500p -0.075 2525p 0.075 2625p 0.075 2650p -0.075
+ 2750p -0.075 2775p 0.075 3125p 0.075 3150p -0.075 3625p -0.075 3650p 0.075
+ 3875p 0.075 3900p -0.075 4000p -0.075 4025p 0.075 4375p 0.075 4400p -0.075
+ 4500p -0.075 4525p 0.075 4625p 0.075 4650p -0.075 4875p -0.075 4900p 0.075
+ 5125p 0.075 5150p -0.075 5500p -0.075 5525p 0.075 5625p 0.075 5650p -0.075
+ 5750p -0.075 5775p 0.075 5875p 0.075 5900p -0.075 6000p -0.075 6025p 0.075
+ 6250p 0.075 6275p -0.075 6875p -0.075 6900p 0.075 7000p 0.075 7025p -0.075
+ 7125p -0.075 7150p 0.075 7625p 0.075 7650p -0.075 8000p -0.075 8025p 0.075
+ 8375p 0.075 8400p -0.075 8500p -0.075 8525p 0.075 8750p 0.075 8775p -0.075
+ 8875p -0.075 8900p 0.075 9125p 0.075 9150p -0.075 9375p -0.075 9400p 0.075
+ 9500p 0.075 9525p -0.075 9750p -0.075 9775p 0.075 9875p 0.075 9900p -0.075
+ 10000p -0.075 10025p 0.075 10125p 0.075 10150p -0.075 10375p -0.075
+ 10400p 0.075 10500p 0.075 10525p -0.075 11000p -0.075 11025p 0.075
+ 11125p 0.075 11150p -0.075 11375p -0.075 11400p 0.075 11750p 0.075
+ 11775p -0.075 12000p -0.075 12025p 0.075 12125p 0.075 12150p -0.075
+ 12250p -0.075 12275p 0.075 12500p 0.075 12525p -0.075 12625p -0.075
+ 12650p 0.075 12750p 0.075 12775p -0.075 13125p -0.075 13150p 0.075
+ 13250p 0.075 13275p -0.075 13625p -0.075 13650p 0.075 13875p 0.075
+ 13900p -0.075 14125p -0.075 14150p 0.075 14375p 0.075 14400p -0.075
+ 14500p -0.075 14525p 0.075 14625p 0.075 14650p -0.075 14750p -0.075
+ 14775p 0.075 14875p 0.075 14900p -0.075 15000p -0.075 15025p 0.075
+ 15125p 0.075 15150p -0.075 15875p -0.075) r=0 td={shift}
.ends prbs7

VDCM    dcm     vcc   -0.2
XPE     pe      ne    dcm  prbs7  shift=4.060n
XPO     po      no    dcm  prbs7  shift=6.6225n
XPZ     pz      nz    dcm  prbs7  shift=4.060n
RSEP    pe      sep   100
RSEN    ne      sen   100
RSOP    po      sop   100
RSON    no      son   100
RZP     pz      zp    300
RZN     nz      zn    300

*------------------------------------------------------------------------------
* DFE flops and h1 DACs, as in dfe_core
*------------------------------------------------------------------------------
* The bias diode is 20 of dfe_core's units at 2 mA, so that the 10 pF of tail
* gates charges within a nanosecond of the start. The tails carry their own
* currents as in dfe_core.
XMB     ibdfe ibdfe 0 0  sg13_lv_nmos  w=8u  l=1u  ng=1  m=20
+       as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u
XRC1    vcc   vc    0    rhigh  w=0.5u  l=30u  b=0
XRC2    vc    0     0    rhigh  w=0.5u  l=64u  b=0

XEM     sep   sen   ck8n  ck8p  emp  emn  ibdfe  vcc  0  dfe_sampler
XES     emp   emn   ck8p  ck8n  dep  den  ibdfe  vcc  0  dfe_latch
XOM     sop   son   ck8p  ck8n  omp  omn  ibdfe  vcc  0  dfe_sampler
XOS     omp   omn   ck8n  ck8p  dop  don  ibdfe  vcc  0  dfe_latch
XRM     zp    zn    ck8n  ck8p  rmp  rmn  ibdfe  vcc  0  dfe_latch
XRS     rmp   rmn   ck8p  ck8n  ep   en   ibdfe  vcc  0  dfe_latch

* h1 at code 42, as trained at tt
XHE     sep   sen   dop   don   0 vcmos 0 vcmos 0 vcmos  ibdfe  vc  0  dfe_h1dac
XHO     sop   son   dep   den   0 vcmos 0 vcmos 0 vcmos  ibdfe  vc  0  dfe_h1dac

XWSEP   sep   0  cparasitic  c=5f
XWSEN   sen   0  cparasitic  c=5f
XWSOP   sop   0  cparasitic  c=5f
XWSON   son   0  cparasitic  c=5f
XWEMP   emp   0  cparasitic  c=3f
XWEMN   emn   0  cparasitic  c=3f
XWOMP   omp   0  cparasitic  c=3f
XWOMN   omn   0  cparasitic  c=3f
XWZP    zp    0  cparasitic  c=3f
XWZN    zn    0  cparasitic  c=3f
XWRMP   rmp   0  cparasitic  c=3f
XWRMN   rmn   0  cparasitic  c=3f
XWDEPC  dep   0  cparasitic  c=10f
XWDENC  den   0  cparasitic  c=10f
XWDOPC  dop   0  cparasitic  c=10f
XWDONC  don   0  cparasitic  c=10f

*------------------------------------------------------------------------------
* Clock buffer and dividers
*------------------------------------------------------------------------------
XCLK    ckinp ckinn ck8p ck8n ckdp ckdn ibclk vcc 0  clkbuf
XDIV1   ckdp ckdn ck4ep ck4en ck4op ck4on ibdiv1 vcc 0  cml_div2
XDIV2   ck4ep ck4en ck2p ck2n ibdiv2 vcc 0  cml_div2_single

*------------------------------------------------------------------------------
* Demux, even and odd, and the error line's retiming chain
*------------------------------------------------------------------------------
XDMXE   dep den ck4ep ck4en ck2p ck2n qe0p qe0n qe1p qe1n qe2p qe2n qe3p qe3n
+       ibdmxe vcc 0  demux_1to4
XDMXO   dop don ck4op ck4on ck2p ck2n qo0p qo0n qo1p qo1n qo2p qo2n qo3p qo3n
+       ibdmxo vcc 0  demux_1to4
XDMXR   ep en ck4ep ck4en ck2p ck2n qrp qrn ibdmxr vcc 0  demux_err

*------------------------------------------------------------------------------
* Level shifters
*------------------------------------------------------------------------------
XL0     qe0p qe0n line0  ibl0  vcc vcmos 0  cml2cmos
XL1     qo0p qo0n line1  ibl1  vcc vcmos 0  cml2cmos
XL2     qe1p qe1n line2  ibl2  vcc vcmos 0  cml2cmos
XL3     qo1p qo1n line3  ibl3  vcc vcmos 0  cml2cmos
XL4     qe2p qe2n line4  ibl4  vcc vcmos 0  cml2cmos
XL5     qo2p qo2n line5  ibl5  vcc vcmos 0  cml2cmos
XL6     qe3p qe3n line6  ibl6  vcc vcmos 0  cml2cmos
XL7     qo3p qo3n line7  ibl7  vcc vcmos 0  cml2cmos
XLE     qrp  qrn  linee  ible  vcc vcmos 0  cml2cmos
XLCK    ck2p ck2n ck2c   iblck vcc vcmos 0  cml2cmos

*------------------------------------------------------------------------------
* Phase divider and capture row of line 0
*------------------------------------------------------------------------------
XPH     ck2c ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vcmos 0  phase_div8
XCAP0   line0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+       cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 vcmos 0  capture8

*------------------------------------------------------------------------------
* Lane wire loads
*------------------------------------------------------------------------------
XWDEP   dep   0  cparasitic  c=15f
XWDEN   den   0  cparasitic  c=15f
XWDOP   dop   0  cparasitic  c=15f
XWDON   don   0  cparasitic  c=15f
XWEP    ep    0  cparasitic  c=15f
XWEN    en    0  cparasitic  c=15f
XWCK8P  ck8p  0  cparasitic  c=30f
XWCK8N  ck8n  0  cparasitic  c=30f
XWCKDP  ckdp  0  cparasitic  c=10f
XWCKDN  ckdn  0  cparasitic  c=10f
XWCK4EP ck4ep 0  cparasitic  c=30f
XWCK4EN ck4en 0  cparasitic  c=30f
XWCK4OP ck4op 0  cparasitic  c=15f
XWCK4ON ck4on 0  cparasitic  c=15f
XWCK2P  ck2p  0  cparasitic  c=40f
XWCK2N  ck2n  0  cparasitic  c=40f
XWL0    line0 0  cparasitic  c=20f
XWL1    line1 0  cparasitic  c=20f
XWL2    line2 0  cparasitic  c=20f
XWL3    line3 0  cparasitic  c=20f
XWL4    line4 0  cparasitic  c=20f
XWL5    line5 0  cparasitic  c=20f
XWL6    line6 0  cparasitic  c=20f
XWL7    line7 0  cparasitic  c=20f
XWLE    linee 0  cparasitic  c=20f
XWCK2C  ck2c  0  cparasitic  c=10f
XWPH0   ph0   0  cparasitic  c=150f
XWPH1   ph1   0  cparasitic  c=150f
XWPH2   ph2   0  cparasitic  c=150f
XWPH3   ph3   0  cparasitic  c=150f
XWPH4   ph4   0  cparasitic  c=150f
XWPH5   ph5   0  cparasitic  c=150f
XWPH6   ph6   0  cparasitic  c=150f
XWPH7   ph7   0  cparasitic  c=150f

*------------------------------------------------------------------------------
* Other capture rows
*------------------------------------------------------------------------------
* Each PH line also clocks the flops of eight more rows, two PMOS and two NMOS
* gates of 1 um a row. The gates are tied to their rails here, which matches
* the flop devices whose sources sit on a rail and is close for the stacked
* ones. Each other line drives the first delay inverter of its row.
.subckt row_clock_load PH VDD VSS
XMN     VSS  PH  VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  m=16
+       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMP     VDD  PH  VDD  VDD  sg13_lv_pmos  w=1u  l=0.13u  ng=1  m=16
+       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
.ends row_clock_load

.subckt row_data_load D VDD VSS
XMN     VSS  D   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
+       as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XMP     VDD  D   VDD  VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
+       as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
.ends row_data_load

XPL0    ph0   vcmos 0  row_clock_load
XPL1    ph1   vcmos 0  row_clock_load
XPL2    ph2   vcmos 0  row_clock_load
XPL3    ph3   vcmos 0  row_clock_load
XPL4    ph4   vcmos 0  row_clock_load
XPL5    ph5   vcmos 0  row_clock_load
XPL6    ph6   vcmos 0  row_clock_load
XPL7    ph7   vcmos 0  row_clock_load
XDL1    line1 vcmos 0  row_data_load
XDL2    line2 vcmos 0  row_data_load
XDL3    line3 vcmos 0  row_data_load
XDL4    line4 vcmos 0  row_data_load
XDL5    line5 vcmos 0  row_data_load
XDL6    line6 vcmos 0  row_data_load
XDL7    line7 vcmos 0  row_data_load
XDLE    linee vcmos 0  row_data_load

*------------------------------------------------------------------------------
* Counter kick before the clock starts
*------------------------------------------------------------------------------
* The counter's latches would start balanced, so one side of each is pulled
* down until 3.5 ns, before the first clock edge.
IKICK0  xph.m0  0  PWL(0 0 0.5n 0 0.6n 20u 3.4n 20u 3.5n 0)
IKICK1  xph.m1  0  PWL(0 0 0.5n 0 0.6n 20u 3.4n 20u 3.5n 0)
IKICK2  xph.m2  0  PWL(0 0 0.5n 0 0.6n 20u 3.4n 20u 3.5n 0)
IKICK3  xph.m3  0  PWL(0 0 0.5n 0 0.6n 20u 3.4n 20u 3.5n 0)
IKICK4  xph.q0  0  PWL(0 0 0.5n 0 0.6n 20u 3.4n 20u 3.5n 0)
IKICK5  xph.q1  0  PWL(0 0 0.5n 0 0.6n 20u 3.4n 20u 3.5n 0)
IKICK6  xph.q2  0  PWL(0 0 0.5n 0 0.6n 20u 3.4n 20u 3.5n 0)
IKICK7  xph.q3  0  PWL(0 0 0.5n 0 0.6n 20u 3.4n 20u 3.5n 0)

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* The window holds one whole PRBS7 period of line 0 (127 bits at 2 Gb/s), and
* the end of the run leaves every phase one more edge after it, so no search
* below runs off the end.
.save v(ck4ep) v(ck4en) v(ck4op) v(ck4on) v(ck2p) v(ck2n) v(ck2c) v(dep) v(den) v(dop)
+ v(don) v(ep) v(en) v(xdmxe.yp) v(xdmxe.yn) v(xdmxe.xp) v(xdmxe.xn) v(xdmxo.yp)
+ v(xdmxo.yn) v(xdmxo.xp) v(xdmxo.xn) v(xdmxr.yp) v(xdmxr.yn) v(line0) v(linee)
+ v(xcap0.ds) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(xph.q0)
+ v(xph.q1) v(xph.q2) v(xph.q3) v(xph.qb0) v(xph.qb1) v(xph.qb2) v(xph.qb3) v(vcmos)

.option klu
.control
set num_threads=1

* thin-oxide nets of the phase divider and capture row 0
* Every net of every sg13_lv_nmos and sg13_lv_pmos in XPH and XCAP0, ports as
* the bench names them. VSS is ground and is left out.
set thin = ( vcmos ck2c line0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 cq0 cq1 cq2 cq3 cq4 cq5
+ cq6 cq7 xph.ckn xph.ckx xph.ckp xph.nm0ap xph.qbi3 xph.m0 xph.nm0an xph.nm0bp xph.qi3
+ xph.mb0 xph.nm0bn xph.ns0ap xph.q0 xph.ns0an xph.ns0bp xph.qb0 xph.ns0bn xph.nm1ap
+ xph.db1 xph.m1 xph.nm1an xph.nm1bp xph.d1 xph.mb1 xph.nm1bn xph.ns1ap xph.q1 xph.ns1an
+ xph.ns1bp xph.qb1 xph.ns1bn xph.nm2ap xph.qi1 xph.m2 xph.nm2an xph.nm2bp xph.qbi1
+ xph.mb2 xph.nm2bn xph.ns2ap xph.q2 xph.ns2an xph.ns2bp xph.qb2 xph.ns2bn xph.nm3ap
+ xph.qi2 xph.m3 xph.nm3an xph.nm3bp xph.qbi2 xph.mb3 xph.nm3bn xph.ns3ap xph.q3
+ xph.ns3an xph.ns3bp xph.qb3 xph.ns3bn xph.qi0 xph.qbi0 xph.na1 xph.na2 xph.no1 xph.no2
+ xph.no3 xph.p0a xph.p0b xph.p4a xph.p4b xph.p1a xph.p1b xph.p5a xph.p5b xph.p2a
+ xph.p2b xph.p6a xph.p6b xph.p3a xph.p3b xph.p7a xph.p7b xcap0.dly1 xcap0.dly2
+ xcap0.dly3 xcap0.dly4 xcap0.dly5 xcap0.dly6 xcap0.dly7 xcap0.ds xcap0.u0 xcap0.x0
+ xcap0.y0 xcap0.v0 xcap0.z0 xcap0.w0 xcap0.u1 xcap0.x1 xcap0.y1 xcap0.v1 xcap0.z1
+ xcap0.w1 xcap0.u2 xcap0.x2 xcap0.y2 xcap0.v2 xcap0.z2 xcap0.w2 xcap0.u3 xcap0.x3
+ xcap0.y3 xcap0.v3 xcap0.z3 xcap0.w3 xcap0.u4 xcap0.x4 xcap0.y4 xcap0.v4 xcap0.z4
+ xcap0.w4 xcap0.u5 xcap0.x5 xcap0.y5 xcap0.v5 xcap0.z5 xcap0.w5 xcap0.u6 xcap0.x6
+ xcap0.y6 xcap0.v6 xcap0.z6 xcap0.w6 xcap0.u7 xcap0.x7 xcap0.y7 xcap0.v7 xcap0.z7
+ xcap0.w7 )
save $thin vdd#branch

tran 1p 85n 0 5p uic
let tfirst = 16n
let tlast = 80n
meas tran vhigh find v(vcmos) at=80n
let vmid = vhigh / 2

*------------------------------------------------------------------------------
* Demux setup and hold
*------------------------------------------------------------------------------
* Each 1:2 stage samples on both edges of its clock. For every data edge in the
* window, setup runs to the next clock crossing and hold from the last one.
set stage = ( demux_even_stage1 demux_even_stage2y demux_even_stage2x demux_odd_stage1
+ demux_odd_stage2y demux_odd_stage2x demux_err_stage1 demux_err_stage2 )
set dp = ( dep xdmxe.yp xdmxe.xp dop xdmxo.yp xdmxo.xp ep xdmxr.yp )
set dn = ( den xdmxe.yn xdmxe.xn don xdmxo.yn xdmxo.xn en xdmxr.yn )
set cp = ( ck4ep ck2p ck2p ck4op ck2p ck2p ck4ep ck2p )
set cn = ( ck4en ck2n ck2n ck4on ck2n ck2n ck4en ck2n )
set k = 1
while $k <= $#stage
  let dd = v($dp[$k]) - v($dn[$k])
  let cc = v($cp[$k]) - v($cn[$k])
  let setup = 1
  let hold = 1
  let edges = 0
  let tnow = tfirst
  while tnow < tlast
    let tdat = 1
    meas tran tdat when dd=0 td=$&tnow cross=1
    if tdat > tlast
      break
    end
    let tfrom = tdat - 300p
    meas tran tnext when cc=0 td=$&tdat cross=1
    meas tran tprev when cc=0 cross=LAST from=$&tfrom to=$&tdat
    if tnext - tdat < setup
      let setup = tnext - tdat
    end
    if tdat - tprev < hold
      let hold = tdat - tprev
    end
    let edges = edges + 1
    let tnow = tdat + 1p
  end
  if edges < 100
    echo "error: $stage[$k] has $&edges data edges in the window, no margin printed"
  else
    let setup_ps = 1e12 * setup
    let hold_ps = 1e12 * hold
    echo "$stage[$k]_setup_ps = $&setup_ps"
    echo "$stage[$k]_hold_ps = $&hold_ps"
  end
  let kn = $k + 1
  set k = "$&kn"
end

*------------------------------------------------------------------------------
* Error line against line 0
*------------------------------------------------------------------------------
* With the same pattern in both flops, a line that fell a bit behind would
* show a skew of 500 ps or more.
let line = v(line0) - vmid
let error = v(linee) - vmid
let skew = 0
let edges = 0
let tnow = tfirst
while tnow < tlast
  let tdat = 1
  meas tran tdat when line=0 td=$&tnow cross=1
  if tdat > tlast
    break
  end
  let tfrom = tdat - 250p
  meas tran terr when error=0 td=$&tfrom cross=1
  if abs(terr - tdat) > skew
    let skew = abs(terr - tdat)
  end
  let edges = edges + 1
  let tnow = tdat + 1p
end
if edges < 40
  echo "error: line 0 has $&edges edges in the window, no skew printed"
else
  let skew_ps = 1e12 * skew
  echo "error_line_skew_ps = $&skew_ps"
end

*------------------------------------------------------------------------------
* Capture setup and hold, line 0
*------------------------------------------------------------------------------
* The flops sample DS on the rising PH edges. Each phase rises every 4 ns, so
* a 4.5 ns search back always finds one.
let ds = v(xcap0.ds) - vmid
let setup = 1
let hold = 1
let edges = 0
set p = 0
while $p < 8
  let ph = v(ph$p) - vmid
  let tnow = tfirst
  while tnow < tlast
    let tdat = 1
    meas tran tdat when ds=0 td=$&tnow cross=1
    if tdat > tlast
      break
    end
    let tfrom = tdat - 4.5n
    meas tran tnext when ph=0 td=$&tdat rise=1
    meas tran tprev when ph=0 rise=LAST from=$&tfrom to=$&tdat
    if tnext - tdat < setup
      let setup = tnext - tdat
    end
    if tdat - tprev < hold
      let hold = tdat - tprev
    end
    let edges = edges + 1
    let tnow = tdat + 1p
  end
  let pn = $p + 1
  set p = "$&pn"
end
if edges < 320
  echo "error: line 0 has $&edges DS edges over the eight phases, no margin printed"
else
  let setup_ps = 1e12 * setup
  let hold_ps = 1e12 * hold
  echo "capture_setup_ps = $&setup_ps"
  echo "capture_hold_ps = $&hold_ps"
end

*------------------------------------------------------------------------------
* PH delay from the falling CK2 edge
*------------------------------------------------------------------------------
* The shifter does not invert, and the counter changes on the falling CK2C
* edge. Each PH rises after its state node falls. The delay is traced back
* through the state node and CK2C, because the whole path is longer than one
* CK2 period and a direct search back would find the wrong edge.
set state = ( xph.qb0 xph.qb1 xph.qb2 xph.qb3 xph.q0 xph.q1 xph.q2 xph.q3 )
let ck2 = v(ck2p) - v(ck2n)
let ck2c = v(ck2c) - vmid
let shifter_sum = 0
let total_sum = 0
let total_min = 1
let total_max = 0
let count = 0
set p = 0
while $p < 8
  let ph = v(ph$p) - vmid
  let pn = $p + 1
  set q = "$&pn"
  let node = v($state[$q]) - vmid
  let tnow = tfirst
  while tnow < tlast
    let tph = 1
    meas tran tph when ph=0 td=$&tnow rise=1
    if tph > tlast
      break
    end
    let tfrom = tph - 1.5n
    meas tran tnode when node=0 fall=LAST from=$&tfrom to=$&tph
    let tfrom = tnode - 500p
    meas tran tck2c when ck2c=0 fall=LAST from=$&tfrom to=$&tnode
    let tfrom = tck2c - 500p
    meas tran tck2 when ck2=0 fall=LAST from=$&tfrom to=$&tck2c
    let total = tph - tck2
    let shifter_sum = shifter_sum + tck2c - tck2
    let total_sum = total_sum + total
    if total < total_min
      let total_min = total
    end
    if total > total_max
      let total_max = total
    end
    let count = count + 1
    let tnow = tph + 1p
  end
  set p = "$&pn"
end
if count < 120
  echo "error: $&count PH edges found, no delay printed"
else
  let ph_delay_ps = 1e12 * total_sum / count
  let ph_spread_ps = 1e12 * (total_max - total_min)
  let shifter_delay_ps = 1e12 * shifter_sum / count
  let counter_delay_ps = ph_delay_ps - shifter_delay_ps
  echo "ph_delay_ps = $&ph_delay_ps"
  echo "ph_spread_ps = $&ph_spread_ps"
  echo "shifter_delay_ps = $&shifter_delay_ps"
  echo "counter_delay_ps = $&counter_delay_ps"
end

*------------------------------------------------------------------------------
* Thin-oxide peak voltage, phase divider and capture row 0
*------------------------------------------------------------------------------
* The window runs from 3 ns, 1 ns after the supply ramps end, to the end of the
* run. A net missing from the netlist leaves its sentinel in place, and then no
* figure is printed.
let thin_vmax_v = 0
let missing = 0
set k = 1
while $k <= $#thin
  let vnode = -1000
  meas tran vnode max v($thin[$k]) from=3n to=85n
  if vnode < -999
    echo "error: net $thin[$k] not found"
    let missing = missing + 1
  end
  if vnode > thin_vmax_v
    let thin_vmax_v = vnode
  end
  let kn = $k + 1
  set k = "$&kn"
end
if missing > 0
  echo "error: $&missing thin-oxide nets not found, no peak printed"
else
  echo "thin_vmax_v = $&thin_vmax_v"
end

*------------------------------------------------------------------------------
* CMOS supply current
*------------------------------------------------------------------------------
meas tran icmos avg i(VDD) from=$&tfirst to=$&tlast
let cmos_supply_ua = -1e6 * icmos
echo "cmos_supply_ua = $&cmos_supply_ua"
.endc

.end
