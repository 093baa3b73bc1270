ctle peaking and gain at maximum codes
*==============================================================================
* ctle.sp    CTLE AC response into the summer inputs
*==============================================================================

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
VCC  vcc  0   {vdd}
VDD  vcmos 0  {vdd_cmos}
VCCL vccl 0   {vdd}
IIB  vcc  ib  100u

*------------------------------------------------------------------------------
* Codes at maximum
*------------------------------------------------------------------------------
VGHF0 ghf0 0 {vdd_cmos}
VGHF1 ghf1 0 {vdd_cmos}
VGHF2 ghf2 0 {vdd_cmos}
VGHF3 ghf3 0 {vdd_cmos}
VGLF0 glf0 0 {vdd_cmos}
VGLF1 glf1 0 {vdd_cmos}
VGLF2 glf2 0 {vdd_cmos}

*------------------------------------------------------------------------------
* Differential source at VTERM, 50 ohm a side
*------------------------------------------------------------------------------
VCM cm 0  {vdd-0.9}
VSP sp cm dc 0 ac 0.5
VSN sn cm dc 0 ac 0.5 180
RSP sp inp 50
RSN sn inn 50

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------
XDUT inp inn outp outn ghf0 ghf1 ghf2 ghf3 glf0 glf1 glf2 ib vcc vcmos 0 ctle

*------------------------------------------------------------------------------
* Load: wiring to dfe_core and the input pairs of its two summers
*------------------------------------------------------------------------------
XCWP outp 0 cparasitic c=20f
XCWN outn 0 cparasitic c=20f

XQE1 sumen outp taile 0 npn13G2 Nx=2
XQE2 sumep outn taile 0 npn13G2 Nx=2
XQO1 sumon outp tailo 0 npn13G2 Nx=2
XQO2 sumop outn tailo 0 npn13G2 Nx=2

XRE1 vccl sumen 0 rppd w=2u l=1.1u b=0
XRE2 vccl sumep 0 rppd w=2u l=1.1u b=0
XRO1 vccl sumon 0 rppd w=2u l=1.1u b=0
XRO2 vccl sumop 0 rppd w=2u l=1.1u b=0

ILB  vccl loadb 100u
XMLB loadb loadb 0 0 sg13_lv_nmos w=2u  l=0.4u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLE taile loadb 0 0 sg13_lv_nmos w=50u l=0.4u ng=25 as=9.8p  ad=9.8p  ps=61.8u pd=61.8u
XMLO tailo loadb 0 0 sg13_lv_nmos w=50u l=0.4u ng=25 as=9.8p  ad=9.8p  ps=61.8u pd=61.8u

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
.control
set num_threads=1
op
let icc_ma = -1000*i(vcc)
echo "icc_ma = $&icc_ma"

ac dec 200 1meg 20g
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let fhz = real(frequency)
let dc_gain_db = gain[0]
let peak_gain_db = vecmax(gain)
let peak_hz = vecmax((gain ge peak_gain_db)*fhz)
let boost_db = peak_gain_db-dc_gain_db
let peak_ghz = peak_hz/1e9
let fstart = vecmin(fhz)
let fstop = vecmax(fhz)

* A peak at either end of the sweep is no peak, so no figure is printed then.
if (fstart > 1.001e6) | (peak_hz < 1.001*fstart) | (peak_hz > 0.999*fstop)
  echo "error: no interior peak, figures withheld"
else
  echo "dc_gain_db = $&dc_gain_db"
  echo "peak_gain_db = $&peak_gain_db"
  echo "boost_db = $&boost_db"
  echo "peak_ghz = $&peak_ghz"
end
.endc

.end
