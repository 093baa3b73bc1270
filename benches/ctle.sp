ctle peaking and gain at maximum codes
*==============================================================================
* ctle.sp    CTLE AC response into dfe_core
*==============================================================================
.include circuits/dfe_core.spice

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
VCC   vcc   0      {vdd}
VCT   vcc   vccct  0
VDD   vcmos 0      {vdd_cmos}
IIB   vccct ib     100u
IIBD  vcc   ibdfe  100u

*------------------------------------------------------------------------------
* Codes: CTLE at maximum, h1 18, DLEV 32
*------------------------------------------------------------------------------
VGHF0 ghf0  0  {vdd_cmos}
VGHF1 ghf1  0  {vdd_cmos}
VGHF2 ghf2  0  {vdd_cmos}
VGHF3 ghf3  0  {vdd_cmos}
VGLF0 glf0  0  {vdd_cmos}
VGLF1 glf1  0  {vdd_cmos}
VGLF2 glf2  0  {vdd_cmos}

VH0   h10   0  0
VH1   h11   0  {vdd_cmos}
VH2   h12   0  0
VH3   h13   0  0
VH4   h14   0  {vdd_cmos}
VH5   h15   0  0
VL0   dl0   0  0
VL1   dl1   0  0
VL2   dl2   0  0
VL3   dl3   0  0
VL4   dl4   0  0
VL5   dl5   0  {vdd_cmos}
VOE0  ofse0 0  0
VOE1  ofse1 0  0
VOE2  ofse2 0  0
VOE3  ofse3 0  0
VOE4  ofse4 0  0
VOE5  ofse5 0  0
VOE6  ofse6 0  0
VOO0  ofso0 0  0
VOO1  ofso1 0  0
VOO2  ofso2 0  0
VOO3  ofso3 0  0
VOO4  ofso4 0  0
VOO5  ofso5 0  0
VOO6  ofso6 0  0
VOR0  ofsr0 0  0
VOR1  ofsr1 0  0
VOR2  ofsr2 0  0
VOR3  ofsr3 0  0
VOR4  ofsr4 0  0
VOR5  ofsr5 0  0
VOR6  ofsr6 0  0

*------------------------------------------------------------------------------
* Differential source at VTERM, 50 ohm a side, into the pads
*------------------------------------------------------------------------------
VCM   cm    0      {vdd-0.9}
VSP   sp    cm     dc 0 ac 0.5
VSN   sn    cm     dc 0 ac 0.5 180
RSP   sp    padp   50
RSN   sn    padn   50

XPADP padp  vcc 0  rx_pad
XPADN padn  vcc 0  rx_pad
XWPP  padp  0      cparasitic  c=15f
XWPN  padn  0      cparasitic  c=15f

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------
XDUT  padp padn ctlep ctlen ghf0 ghf1 ghf2 ghf3 glf0 glf1 glf2 ib vccct vcmos 0  ctle
XWCP  ctlep 0      cparasitic  c=10f
XWCN  ctlen 0      cparasitic  c=10f

*------------------------------------------------------------------------------
* Load: dfe_core with the lane's wiring
*------------------------------------------------------------------------------
XDFE  ctlep ctlen ck8p ck8n h10 h11 h12 h13 h14 h15 dl0 dl1 dl2 dl3 dl4 dl5
+     ofse0 ofse1 ofse2 ofse3 ofse4 ofse5 ofse6
+     ofso0 ofso1 ofso2 ofso3 ofso4 ofso5 ofso6
+     ofsr0 ofsr1 ofsr2 ofsr3 ofsr4 ofsr5 ofsr6
+     dep den dop don ep en ibdfe vcc vcmos 0  dfe_core

XWDEP dep   0      cparasitic  c=15f
XWDEN den   0      cparasitic  c=15f
XWDOP dop   0      cparasitic  c=15f
XWDON don   0      cparasitic  c=15f
XWEP  ep    0      cparasitic  c=15f
XWEN  en    0      cparasitic  c=15f

* Offset DAC bias and sign gates start near their levels at code +0, which
* spares the operating point most of its gmin stepping.
.nodeset v(xdfe.oa)=1.29 v(xdfe.of)=0.42 v(xdfe.ow)=0.43 v(xdfe.ot)=1.29 v(xdfe.vro)=0.6
+        v(xdfe.vrr)=0.5 v(xdfe.vho)=1.59 v(xdfe.vzo)=0.6
.nodeset v(xdfe.xofe.x)=0.9 v(xdfe.xofe.ga)=1.59 v(xdfe.xofe.gb)=0
+        v(xdfe.xofo.x)=0.9 v(xdfe.xofo.ga)=1.59 v(xdfe.xofo.gb)=0
+        v(xdfe.xofr.x)=0.9 v(xdfe.xofr.ga)=1.59 v(xdfe.xofr.gb)=0

* CK8 still, CK8P low, through 50 ohm
VCKP  ckps  0      {vdd-1.15}
VCKN  ckns  0      {vdd-0.85}
XRCP  ckps  ck8p   0  rppd  w=8u  l=1.284u  b=0        $ 50 ohm
XRCN  ckns  ck8n   0  rppd  w=8u  l=1.284u  b=0
XWCKP ck8p  0      cparasitic  c=30f
XWCKN ck8n  0      cparasitic  c=30f

* With the clock still the even slave, odd master and error slave hold and are
* bistable. Each QN is pulled toward its resolved level through a kit switch,
* which gives the operating point one state and carries almost nothing there.
VSTG  steer  0     {vdd+2}
VSTL  steerl 0     {vdd-0.3}
XST0  den        steer steerl 0  sg13_hv_nmos  w=40u  l=0.45u  ng=4
XST1  xdfe.omn   steer steerl 0  sg13_hv_nmos  w=40u  l=0.45u  ng=4
XST2  en         steer steerl 0  sg13_hv_nmos  w=40u  l=0.45u  ng=4

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
.control
set num_threads=1
op
let icc_ma = 1000*i(vct)
echo "icc_ma = $&icc_ma"
let held = v(dep)-v(den)
if v(xdfe.omp)-v(xdfe.omn) < held
  let held = v(xdfe.omp)-v(xdfe.omn)
end
if v(ep)-v(en) < held
  let held = v(ep)-v(en)
end
set held = "$&held"

ac dec 200 1meg 20g
let gain = db((v(ctlep)-v(ctlen))/(v(padp)-v(padn)))
let fhz = real(frequency)
let dc_gain_db = gain[0]
let peak_gain_db = vecmax(gain)
let peak_hz = vecmax((gain ge peak_gain_db)*fhz)
let boost_db = peak_gain_db-dc_gain_db
let peak_ghz = peak_hz/1e9
let fstart = vecmin(fhz)
let fstop = vecmax(fhz)

* A peak at either end of the sweep is no peak, and a latch left near balance
* is not the lane's load, so no figure is printed then.
if (fstart > 1.001e6) | (peak_hz < 1.001*fstart) | (peak_hz > 0.999*fstop)
  echo "error: no interior peak, figures withheld"
else
  if $held < 0.15
    echo "error: a held latch is not resolved, figures withheld"
  else
    echo "dc_gain_db = $&dc_gain_db"
    echo "peak_gain_db = $&peak_gain_db"
    echo "boost_db = $&boost_db"
    echo "peak_ghz = $&peak_ghz"
  end
end
.endc

.end
