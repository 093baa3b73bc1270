Lair-rx dfe_core testbench: h1 loop settling, data latch offset, DAC steps
*==============================================================================
* dfe.sp    dfe_core testbench, h1 settling and latch offset
*==============================================================================
.include circuits/dfe_core.spice

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
* Each source that stands for a supply, IREF's copy or the CTLE's output level
* holds its DC level, and its PWL serves the power-up run at the end (pup = 1),
* which ramps it from zero over tpu. With pup = 0 the PWL holds the level to 1 s,
* so every other transient sees a constant source with no breakpoint. at0 is
* each level's share at time 0.
.param pup=0 tpu=1
.param at0={1-pup}
VCC   vcc   0     DC {vdd}  PWL(0 {vdd*at0} {tpu} {vdd})
VCCD  vcc   vccd  0
VDD   vcmos 0     DC {vdd_cmos}  PWL(0 {vdd_cmos*at0} {tpu} {vdd_cmos})
IIB   vcc   ib    DC 100u  PWL(0 {1e-4*at0} {tpu} 1e-4)

* Every operating point starts with IB near the bias diode's gate voltage. From
* 0 V the first Newton steps give NaN in the npn13G2 self-heating, and at ff,
* -10 C with wcs resistors no gmin or source stepping recovers from it.
.nodeset v(ib)=0.5

* The DLEV bias chain starts near its own levels too. At ff_cold the h1 step's
* operating point, which starts from held flops, failed gmin and source
* stepping without them.
.nodeset v(xdfe.npl)=0.65 v(xdfe.npc)=1.2 v(xdfe.vcl)=1.5 v(xdfe.vbl)=0.5

* So do the offset DACs' bias and sign gates, at code +0. Without them each
* operating point took about three times as long in gmin stepping.
.nodeset v(xdfe.oa)=1.29 v(xdfe.of)=0.42 v(xdfe.ow)=0.43 v(xdfe.ot)=1.29 v(xdfe.vro)=0.6
+        v(xdfe.vrr)=0.5 v(xdfe.vho)=1.59 v(xdfe.vzo)=0.6
.nodeset v(xdfe.xofe.x)=0.9 v(xdfe.xofe.ga)=1.59 v(xdfe.xofe.gb)=0
+        v(xdfe.xofo.x)=0.9 v(xdfe.xofo.ga)=1.59 v(xdfe.xofo.gb)=0
+        v(xdfe.xofr.x)=0.9 v(xdfe.xofr.ga)=1.59 v(xdfe.xofr.gb)=0

*------------------------------------------------------------------------------
* Data input behind the CTLE's collector load
*------------------------------------------------------------------------------
* VOP and VON each carry half of a DC differential offset, VSP and VSN half of a
* ramp. All four are zero unless the control section sets them.
VCM   cm    0     DC {vdd-0.5}  PWL(0 {vdd*at0-0.5*at0} {tpu} {vdd-0.5})
VOP   pos   cm    DC 0  AC 0.5
VON   cm    neg   DC 0  AC 0.5
VSP   ps    pos   DC 0  PWL(0 0 1n 0)
VSN   neg   ns    DC 0  PWL(0 0 1n 0)
XRSP  ps    inp   0  rppd  w=4u  l=2.062u  b=0         $ 150 ohm
XRSN  ns    inn   0  rppd  w=4u  l=2.062u  b=0
XWIP  inp   0     cparasitic  c=10f
XWIN  inn   0     cparasitic  c=10f

*------------------------------------------------------------------------------
* CK8 at clock level, 8 GHz, 20 ps edges, first edge rising at 100 ps
*------------------------------------------------------------------------------
VCKP  ckps  0     PULSE({vdd-1.15} {vdd-0.85} 90p 20p 20p 42.5p 125p)
VCKN  ckns  0     PULSE({vdd-0.85} {vdd-1.15} 90p 20p 20p 42.5p 125p)
XRCP  ckps  ck8p  0  rppd  w=8u  l=1.284u  b=0         $ 50 ohm
XRCN  ckns  ck8n  0  rppd  w=8u  l=1.284u  b=0
XWCP  ck8p  0     cparasitic  c=30f
XWCN  ck8n  0     cparasitic  c=30f

*------------------------------------------------------------------------------
* Codes, all zero until the control section sets them
*------------------------------------------------------------------------------
VH0   h10   0     0
VH1   h11   0     0
VH2   h12   0     0
VH3   h13   0     0
VH4   h14   0     0
VH5   h15   0     0
VL0   dl0   0     0
VL1   dl1   0     0
VL2   dl2   0     0
VL3   dl3   0     0
VL4   dl4   0     0
VL5   dl5   0     0
VOE0  ofse0 ofsm  0
VOE1  ofse1 ofsm  0
VOE2  ofse2 ofsm  0
VOE3  ofse3 ofsm  0
VOE4  ofse4 ofsm  0
VOE5  ofse5 ofsm  0
VOE6  ofse6 0     0
VOO0  ofso0 ofsm  0
VOO1  ofso1 ofsm  0
VOO2  ofso2 ofsm  0
VOO3  ofso3 ofsm  0
VOO4  ofso4 ofsm  0
VOO5  ofso5 ofsm  0
VOO6  ofso6 0     0
VOR0  ofsr0 ofsrm 0
VOR1  ofsr1 ofsrm 0
VOR2  ofsr2 ofsrm 0
VOR3  ofsr3 ofsrm 0
VOR4  ofsr4 ofsrm 0
VOR5  ofsr5 ofsrm 0
VOR6  ofsr6 0     0
VOFM  ofsm  0     0
VOFRM ofsrm 0     0

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------
XDFE  inp inn ck8p ck8n h10 h11 h12 h13 h14 h15 dl0 dl1 dl2 dl3 dl4 dl5
+     ofse0 ofse1 ofse2 ofse3 ofse4 ofse5 ofse6
+     ofso0 ofso1 ofso2 ofso3 ofso4 ofso5 ofso6
+     ofsr0 ofsr1 ofsr2 ofsr3 ofsr4 ofsr5 ofsr6
+     dep den dop don ep en ib vccd vcmos 0  dfe_core

*------------------------------------------------------------------------------
* Loads: first demux latches with the lane's wiring
*------------------------------------------------------------------------------
* Each data flop drives the two first latches of its demux_1to4 and the error
* flop the first latch of demux_err. CK4E and CK4O come from sources at the
* first divider's follower levels behind its output resistance, and cross in
* the middle of the bits of their flops (CK4E 15 ps after each falling CK8
* edge, CK4O 15 ps after each rising one), as in the lane. Each demux's first
* latches run on a 100 uA bias diode of their own.
VC4EP c4eps 0     PULSE({vdd-1.15} {vdd-0.85} 167.5p 20p 20p 105p 250p)
VC4EN c4ens 0     PULSE({vdd-0.85} {vdd-1.15} 167.5p 20p 20p 105p 250p)
VC4OP c4ops 0     PULSE({vdd-1.15} {vdd-0.85} 105p 20p 20p 105p 250p)
VC4ON c4ons 0     PULSE({vdd-0.85} {vdd-1.15} 105p 20p 20p 105p 250p)
XRC4EP c4eps ck4ep 0  rppd  w=8u  l=1.284u  b=0       $ 50 ohm, follower at 0.5 mA
XRC4EN c4ens ck4en 0  rppd  w=8u  l=1.284u  b=0
XRC4OP c4ops ck4op 0  rppd  w=8u  l=1.284u  b=0
XRC4ON c4ons ck4on 0  rppd  w=8u  l=1.284u  b=0
XWC4EP ck4ep 0    cparasitic  c=30f                    $ even and error demux, second divider
XWC4EN ck4en 0    cparasitic  c=30f
XWC4OP ck4op 0    cparasitic  c=15f
XWC4ON ck4on 0    cparasitic  c=15f

IIBE  vcc   ibde  DC 100u  PWL(0 {1e-4*at0} {tpu} 1e-4)
IIBO  vcc   ibdo  DC 100u  PWL(0 {1e-4*at0} {tpu} 1e-4)
IIBR  vcc   ibdr  DC 100u  PWL(0 {1e-4*at0} {tpu} 1e-4)
XMBE  ibde  ibde  0  0  sg13_lv_nmos  w=4u  l=0.5u  ng=1
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u           $ demux bias diode
XMBO  ibdo  ibdo  0  0  sg13_lv_nmos  w=4u  l=0.5u  ng=1
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMBR  ibdr  ibdr  0  0  sg13_lv_nmos  w=4u  l=0.5u  ng=1
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XCBE  ibde  0     cap_cmim  w=10u  l=10u
XCBO  ibdo  0     cap_cmim  w=10u  l=10u
XCBR  ibdr  0     cap_cmim  w=10u  l=10u

* The demux bias diodes start near their gate voltage too, as IB does above.
.nodeset v(ibde)=0.55 v(ibdo)=0.55 v(ibdr)=0.55

XLEY  dep   den   ck4ep ck4en ley1p ley1n ibde vcc 0  cml_latch  units=3
XLEX  dep   den   ck4en ck4ep lex1p lex1n ibde vcc 0  cml_latch  units=3
XLOY  dop   don   ck4op ck4on loy1p loy1n ibdo vcc 0  cml_latch  units=3
XLOX  dop   don   ck4on ck4op lox1p lox1n ibdo vcc 0  cml_latch  units=3
XLRY  ep    en    ck4ep ck4en lry1p lry1n ibdr vcc 0  cml_latch  units=3

XWDEP dep   0     cparasitic  c=15f                    $ flop to demux, 60 um
XWDEN den   0     cparasitic  c=15f
XWDOP dop   0     cparasitic  c=15f
XWDON don   0     cparasitic  c=15f
XWEP  ep    0     cparasitic  c=15f
XWEN  en    0     cparasitic  c=15f

* A 1 Gohm shunt on every node lets the operating point converge with several
* latches held at their balance point. The power-up run at the end takes it
* off, because its 2 nA out of OW would start the offset DACs' bias loop.
.option rshunt=1e9

* The h1 step starts from both flops holding a 1 and the even sampler holding
* it too. Only the last run sets these, because a forced state on a tracking
* sampler heats its devices unevenly and biases the offset search.
.param icm=0
.if (icm == 1)
.ic v(xdfe.emp)={vdd} v(xdfe.emn)={vdd-0.3} v(dep)={vdd} v(den)={vdd-0.3}
+   v(dop)={vdd} v(don)={vdd-0.3}
.endif

.control

*------------------------------------------------------------------------------
* Operating point, zero input and zero codes
*------------------------------------------------------------------------------
set ofschecks = 1
op
let vhi = v(vcmos)
let ckh = v(vcc) - 0.85
let ckl = v(vcc) - 1.15
set vhi = "$&vhi"
set ckh = "$&ckh"
set ckl = "$&ckl"
let ys = v(xdfe.sep) - v(xdfe.sen)
set ysum = "$&ys"
let yo = v(xdfe.sop) - v(xdfe.son)
set yodd = "$&yo"
let zs = v(xdfe.zp) - v(xdfe.zn)
set zsum = "$&zs"
let vr = 0.9 * v(xdfe.vro)
set vro90 = "$&vr"

* A mismatch sample skips the error checks and the split ramps, which no
* sampled row reads. Only mismatch moves the summer output more than 0.1 mV
* off zero at zero input, because the offset DACs' bleeders give about 0.01 mV.
set errchecks = 1
set sampled = 0
if abs(ys) > 1e-4
  set errchecks = 0
  set sampled = 1
end
let icc = 1000 * vccd#branch
echo "icc_ma = $&icc"

*------------------------------------------------------------------------------
* Summer gain at 1 GHz, input pins to summer output
*------------------------------------------------------------------------------
ac lin 1 1g 1g
let g = mag((v(xdfe.sep) - v(xdfe.sen)) / (v(inp) - v(inn)))
echo "summer_gain = $&g"
let gz = mag((v(xdfe.zp) - v(xdfe.zn)) / (v(xdfe.sep) - v(xdfe.sen)))
set gzr = "$&gz"
echo "preamp_gain = $&gz"

*------------------------------------------------------------------------------
* Offset DACs at full scale either way
*------------------------------------------------------------------------------
* Each magnitude bit sits on a common ramp node, which one DC sweep takes from
* code 0 to 63 at each sign, so every point starts from the solution before it.
* An operating point at full scale from scratch failed at ss_hot. The even and
* odd DACs share no node and are swept together, the error DAC after them on
* its own. Its figures are referred to the summer output through the preamp
* gain of the AC run. Each step is the full span over 126 codes.
if $ofschecks > 0
  let ramp = $vhi / 24
  set ramp = "$&ramp"
  dc vofm 0 $vhi $ramp
  let ye = v(xdfe.sep) - v(xdfe.sen)
  let yo = v(xdfe.sop) - v(xdfe.son)
  let last = ye[length(ye) - 1]
  set ye1 = "$&last"
  let last = yo[length(yo) - 1]
  set yo1 = "$&last"
  destroy $curplot
  alter voe6 dc = $vhi
  alter voo6 dc = $vhi
  dc vofm 0 $vhi $ramp
  let ye = v(xdfe.sep) - v(xdfe.sen)
  let yo = v(xdfe.sop) - v(xdfe.son)
  let ye0 = ye[length(ye) - 1]
  let yo0 = yo[length(yo) - 1]
  let ep = 1000 * ($ye1 - $ysum)
  let en = 1000 * ($ysum - ye0)
  let es = 1000 * ($ye1 - ye0) / 126
  let op = 1000 * ($yo1 - $yodd)
  let on = 1000 * ($yodd - yo0)
  let os = 1000 * ($yo1 - yo0) / 126
  echo "ofse_pos_mv = $&ep"
  echo "ofse_neg_mv = $&en"
  echo "ofse_step_mv = $&es"
  echo "ofso_pos_mv = $&op"
  echo "ofso_neg_mv = $&on"
  echo "ofso_step_mv = $&os"
  destroy $curplot
  alter voe6 dc = 0
  alter voo6 dc = 0
  dc vofrm 0 $vhi $ramp
  let z = v(xdfe.zp) - v(xdfe.zn)
  let last = z[length(z) - 1]
  set z1 = "$&last"
  destroy $curplot
  alter vor6 dc = $vhi
  dc vofrm 0 $vhi $ramp
  let z = v(xdfe.zp) - v(xdfe.zn)
  let z0 = z[length(z) - 1]
  let rp = 1000 * ($z1 - $zsum) / $gzr
  let rn = 1000 * ($zsum - z0) / $gzr
  let rs = 1000 * ($z1 - z0) / 126 / $gzr
  echo "ofsr_pos_mv = $&rp"
  echo "ofsr_neg_mv = $&rn"
  echo "ofsr_step_mv = $&rs"
  destroy $curplot
  alter vor6 dc = 0
end

*------------------------------------------------------------------------------
* DLEV at code 63: summer output where the error preamp crosses
*------------------------------------------------------------------------------
* The input ramps up and back down over 10 ns with the clock held low, and the
* two crossings are averaged to cancel the preamp's delay.
alter vl0 dc = $vhi
alter vl1 dc = $vhi
alter vl2 dc = $vhi
alter vl3 dc = $vhi
alter vl4 dc = $vhi
alter vl5 dc = $vhi
alter @vckp[pulse] = [ $ckl $ckl 0 20p 20p 1n 2n ]
alter @vckn[pulse] = [ $ckh $ckh 0 20p 20p 1n 2n ]
alter @vsp[pwl] = [ 0 0 0.1n 0 5.1n 0.35 10.1n 0 ]
alter @vsn[pwl] = [ 0 0 0.1n 0 5.1n 0.35 10.1n 0 ]
tran 5p 10.1n
let z = v(xdfe.zp) - v(xdfe.zn)
let y = v(xdfe.sep) - v(xdfe.sen)
meas tran tzr when z=0 rise=1
meas tran tzf when z=0 fall=1
meas tran yzr find y at=tzr
meas tran yzf find y at=tzf
let dlev = 500 * (yzr + yzf)
echo "dlev_mv = $&dlev"
set dlev = "$&dlev"
let vi = v(inp) - v(inn)
meas tran vzr find vi at=tzr
meas tran vzf find vi at=tzf
let vzc = (vzr + vzf) / 2
set vzc = "$&vzc"
destroy $curplot

*------------------------------------------------------------------------------
* Error decision both ways at code 63
*------------------------------------------------------------------------------
* With the clock running, the input ramps from 30 mV below the DLEV crossing to
* 30 mV above it and back, 5 mV a decision. The summer is compressed here and
* sits a few mV lower than in the held ramp, so 15 mV either side missed the
* error thresholds at ss_hot and ff_cold. The figures are the summer output
* less DLEV where the error flop turns to 1 and back to 0. A flop that holds
* still leaves them unprinted.
if $errchecks > 0
  let vlo = ($vzc - 0.030) / 2
  alter vop dc = $&vlo
  alter von dc = $&vlo
  alter @vsp[pwl] = [ 0 0 0.2n 0 1.7n 0.030 3.2n 0 ]
  alter @vsn[pwl] = [ 0 0 0.2n 0 1.7n 0.030 3.2n 0 ]
  alter @vckp[pulse] = [ $ckl $ckh 90p 20p 20p 42.5p 125p ]
  alter @vckn[pulse] = [ $ckh $ckl 90p 20p 20p 42.5p 125p ]
  tran 2p 3.2n
  let e = v(ep) - v(en)
  let y = v(xdfe.sep) - v(xdfe.sen)
  meas tran teu when e=0 rise=1 td=0.45n
  meas tran ted when e=0 fall=1 td=1.8n
  let tyu = teu - 100p
  let tyd = ted - 100p
  meas tran yeu find y at=$&tyu
  meas tran yed find y at=$&tyd
  let eu = 1000 * yeu - $dlev
  let ed = 1000 * yed - $dlev
  echo "error_up_mv = $&eu"
  echo "error_down_mv = $&ed"
  destroy $curplot
  alter vop dc = 0
  alter von dc = 0
end
alter vl0 dc = 0
alter vl1 dc = 0
alter vl2 dc = 0
alter vl3 dc = 0
alter vl4 dc = 0
alter vl5 dc = 0
alter @vsp[pwl] = [ 0 0 1n 0 ]
alter @vsn[pwl] = [ 0 0 1n 0 ]
alter @vckp[pulse] = [ $ckl $ckh 90p 20p 20p 42.5p 125p ]
alter @vckn[pulse] = [ $ckh $ckl 90p 20p 20p 42.5p 125p ]

*------------------------------------------------------------------------------
* Even data latch offset
*------------------------------------------------------------------------------
* Bisection of a DC input, 13 steps over +-60 mV. Each run starts with the even
* sampler tracking, so it decides once, on the first rising edge, and the even
* flop is read before the next falling edge. The figure is the summer output,
* which is the latch input, at the boundary found.
set lo = -0.06
set hi = 0.06
set k = 0
while $k < 13
  let xm = ($lo + $hi) / 2
  set xm = "$&xm"
  let xh = $xm / 2
  alter vop dc = $&xh
  alter von dc = $&xh
  tran 1p 155p
  let dd = v(dep) - v(den)
  meas tran dec find dd at=150p
  if dec > 0
    set hi = "$xm"
  else
    set lo = "$xm"
  end
  destroy $curplot
  let kn = $k + 1
  set k = "$&kn"
end
let xm = ($lo + $hi) / 2
let xh = xm / 2
alter vop dc = $&xh
alter von dc = $&xh
op
let yl = v(xdfe.sep) - v(xdfe.sen)
let off = 1000 * yl
let offs = 1000 * $ysum
let offt = off - offs
echo "offset_mv = $&off"
echo "summer_offset_mv = $&offs"
echo "offset_total_mv = $&offt"

*------------------------------------------------------------------------------
* Memory split of the even, odd and error decisions
*------------------------------------------------------------------------------
* With the clock running, the input ramps up across the thresholds and back
* down, 0.4 mV a decision within 5 mV of a centre and 4 mV a decision out to
* 25 mV.
* A decision turns to 1 at its threshold after a held 0 and back to 0 at its
* threshold after a held 1, each taken as the summer output averaged over the
* period before the turning decision. The split is the first less the second,
* so a decision that leans toward its last one gives a positive split. The
* first ramp is centred on the even threshold found above. A decision that
* turns outside the slow band gets a ramp centred on its own turns, at most
* three ramps in all. The error decision is judged on the even summer with
* DLEV at code 0, whose level cancels from the split. Where its thresholds lie
* apart from the even ones, its two turns fall under different even decisions,
* and the even latch's kick on the shared summer enters its split. A decision
* held for one to four ns carries part of its thermal memory only (5 ns for an
* Nx=1 npn13G2). A decision that holds still leaves its split unprinted.
set splitchecks = 1
if $sampled > 0
  set splitchecks = 0
end
if $splitchecks > 0
  alter vop dc = 0
  alter von dc = 0
  let sc = 500 * ($lo + $hi)
  set centre = "$&sc"
  set owner = 0
  set donee = 0
  set doneo = 0
  set doner = 0
  set pass = 0
  while $pass < 3
    let a0 = ($centre - 25) / 2000
    let a1 = ($centre - 5) / 2000
    let a2 = ($centre + 5) / 2000
    let a3 = ($centre + 25) / 2000
    set a0 = "$&a0"
    set a1 = "$&a1"
    set a2 = "$&a2"
    set a3 = "$&a3"
    alter vsp dc = $a0
    alter vsn dc = $a0
    alter @vsp[pwl] = [ 0 $a0 0.25n $a0 0.875n $a1 4n $a2 4.625n $a3 4.75n $a3 5.375n $a2 8.5n $a1 9.125n $a0 ]
    alter @vsn[pwl] = [ 0 $a0 0.25n $a0 0.875n $a1 4n $a2 4.625n $a3 4.75n $a3 5.375n $a2 8.5n $a1 9.125n $a0 ]
    tran 2p 9.125n
    let vi = v(inp) - v(inn)
    let ye = v(xdfe.sep) - v(xdfe.sen)
    let yo = v(xdfe.sop) - v(xdfe.son)
    set next = -1
    set k = 0
    while $k < 3
      if $k = 0
        let dd = v(dep) - v(den)
        let yy = ye
        let t0 = 100e-12
        set done = $donee
      end
      if $k = 1
        let dd = v(dop) - v(don)
        let yy = yo
        let t0 = 162.5e-12
        set done = $doneo
      end
      if $k = 2
        let dd = v(ep) - v(en)
        let yy = ye
        let t0 = 100e-12
        set done = $doner
      end
      if $done = 0
        let tu = -1
        let tf = -1
        meas tran tu when dd=0 rise=1 td=0.3n
        meas tran tf when dd=0 fall=1 td=4.75n
        if tu > 0 & tf > 0 & tu < 4.75e-9
          let u2 = t0 + 125e-12 * floor((tu - t0) / 125e-12) - 25e-12
          let u1 = u2 - 125e-12
          let f2 = t0 + 125e-12 * floor((tf - t0) / 125e-12) - 25e-12
          let f1 = f2 - 125e-12
          meas tran yu avg yy from=$&u1 to=$&u2
          meas tran yf avg yy from=$&f1 to=$&f2
          meas tran xu avg vi from=$&u1 to=$&u2
          meas tran xf avg vi from=$&f1 to=$&f2
          let sp = 1000 * (yu - yf)
          let mid = 500 * (xu + xf)
          let inside = mag(1000 * xu - $centre) lt 4.6 and mag(1000 * xf - $centre) lt 4.6
          if inside > 0 | $owner = $k
            set done = "$&sp"
          else
            if $next < 0
              set next = $k
              set nextcentre = "$&mid"
            end
          end
        end
      end
      if $k = 0
        set donee = "$done"
      end
      if $k = 1
        set doneo = "$done"
      end
      if $k = 2
        set doner = "$done"
      end
      let kn = $k + 1
      set k = "$&kn"
    end
    destroy $curplot
    if $next < 0
      set pass = 3
    else
      set owner = $next
      set centre = "$nextcentre"
      let pn = $pass + 1
      set pass = "$&pn"
    end
  end
  if $donee ne 0
    echo "split_even_mv = $donee"
  end
  if $doneo ne 0
    echo "split_odd_mv = $doneo"
  end
  if $doner ne 0
    echo "split_error_mv = $doner"
  end
  alter vsp dc = 0
  alter vsn dc = 0
  alter @vsp[pwl] = [ 0 0 1n 0 ]
  alter @vsn[pwl] = [ 0 0 1n 0 ]
end

*------------------------------------------------------------------------------
* Sampling instants of the even and error decisions
*------------------------------------------------------------------------------
* The input steps from -50 to +50 mV at ts, and each decision on the rising
* edge near 100 ps reads 1 when ts comes before its instant. Bisection of ts
* over 20 to 180 ps finds the even instant to 0.6 ps, and a second one over
* 10 ps either side of it the error instant to 0.3 ps. Both see the same
* summer output, so the difference of the two is the error decision's lead or
* lag at the summer output. DLEV is at code 0, where the error threshold is
* near zero.
if $errchecks > 0
  alter vop dc = -0.0125
  alter von dc = -0.0125
  set which = 0
  set lo = 20e-12
  set hi = 180e-12
  set steps = 8
  while $which < 2
    set k = 0
    while $k < $steps
      let ts = ($lo + $hi) / 2
      let te = ts + 20e-12
      set ts = "$&ts"
      set te = "$&te"
      alter @vsp[pwl] = [ 0 0 $ts 0 $te 0.025 ]
      alter @vsn[pwl] = [ 0 0 $ts 0 $te 0.025 ]
      tran 1p 185p
      if $which = 0
        let dd = v(dep) - v(den)
      else
        let dd = v(ep) - v(en)
      end
      meas tran dec find dd at=180p
      if dec > 0
        set lo = "$ts"
      else
        set hi = "$ts"
      end
      destroy $curplot
      let kn = $k + 1
      set k = "$&kn"
    end
    let tb = ($lo + $hi) / 2
    if $which = 0
      set tdata = "$&tb"
      let wlo = tb - 10e-12
      let whi = tb + 10e-12
      set lo = "$&wlo"
      set hi = "$&whi"
      set steps = 6
    else
      set terr = "$&tb"
    end
    let wn = $which + 1
    set which = "$&wn"
  end
  let ei = 1e12 * ($terr - $tdata)
  let di = 1e12 * ($tdata + 10e-12 - 100e-12)
  echo "even_instant_ps = $&di"
  echo "error_instant_ps = $&ei"
  alter @vsp[pwl] = [ 0 0 1n 0 ]
  alter @vsn[pwl] = [ 0 0 1n 0 ]
end

*------------------------------------------------------------------------------
* h1 step at code 63
*------------------------------------------------------------------------------
* The input holds 60 mV, which is below h1, and the run starts from both flops
* at 1 with the first edge falling. The odd flop then decides 0 on that edge and
* holds it, and the even summer output moves by twice h1 with a steady input.
alterparam icm = 1
reset
alter vh0 dc = $vhi
alter vh1 dc = $vhi
alter vh2 dc = $vhi
alter vh3 dc = $vhi
alter vh4 dc = $vhi
alter vh5 dc = $vhi
alter @vckp[pulse] = [ $ckh $ckl 90p 20p 20p 42.5p 125p ]
alter @vckn[pulse] = [ $ckl $ckh 90p 20p 20p 42.5p 125p ]
alter vop dc = 0.03
alter von dc = 0.03
tran 0.2p 320p
let ckd = v(ck8p) - v(ck8n)
let dod = v(dop) - v(don)
let ye = v(xdfe.sep) - v(xdfe.sen)
meas tran tl when ckd=0 fall=1
meas tran tq when dod=0 td=$&tl cross=1
let t1 = tl - 60p
let t2 = tl - 20p
let t3 = tl + 75p
let t4 = tl + 115p
let ts = tl + 62.5p
meas tran ya avg ye from=$&t1 to=$&t2
meas tran yb avg ye from=$&t3 to=$&t4
meas tran ysi find ye at=$&ts
let y90 = ya + 0.9 * (yb - ya)
meas tran t90 when ye=$&y90 td=$&tl cross=1
let settle = 1e12 * (t90 - tl)
let frac = (ysi - ya) / (yb - ya)
let h1 = 500 * (yb - ya)
let cq = 1e12 * (tq - tl)
echo "settle_ps = $&settle"
echo "settled_frac = $&frac"
echo "h1_step_mv = $&h1"
echo "clk_q_ps = $&cq"

*------------------------------------------------------------------------------
* Power-up of the offset DACs' bias loop
*------------------------------------------------------------------------------
* The loop of XOP0, XOMS, XOM1 and XOM2 has no start-up device. After a ramp
* from zero OW sits a junction drop above OA, XOMS is off with VRO near 0, and
* the loop comes up on leakage alone. Here the supplies, IB, the demux biases,
* the input level and the clocks, held still with CK8P low, ramp from zero
* over 1 ns and then over 10 us, every code at 0 (the offset codes' reset
* value is +0). No .ic, hold or kick acts: each transient starts from the
* operating point of the unpowered core, whose every node is at 0 V, and the 1
* Gohm shunt gives way to one of 1e30 ohm, as the option has no off value. A
* start by uic is no substitute, because its first step drives OW below 0 V
* and starts the loop at once. The transient's step argument is 1 ps: with 10
* ns the 1 ns ramp stopped at ss_hot, and with 10 ps at ss_cold, on too small
* a time step after the npn13G2 self-heating NaN, which follows the step
* sequence. Each figure is the time from the ramp's end to VRO at 90% of its
* level at the first operating point, negative where the loop is up before the
* ramp ends. Each transient stops there, and one whose loop is still down 150
* us after the ramp leaves the measure failed, which voids the run. Mismatch
* samples skip it.
set pwrchecks = 1
if $sampled > 0
  set pwrchecks = 0
end
if $pwrchecks > 0
  alterparam icm = 0
  alterparam pup = 1
  set ramp = 0
  while $ramp < 2
    if $ramp = 0
      set tpu = 1e-9
    else
      set tpu = 1e-5
    end
    alterparam tpu = $tpu
    reset
    option rshunt = 1e30
    alter @vckp[pulse] = [ 0 $ckl 0 $tpu $tpu 1 2 ]
    alter @vckn[pulse] = [ 0 $ckh 0 $tpu $tpu 1 2 ]
    alter @vc4ep[pulse] = [ 0 $ckl 0 $tpu $tpu 1 2 ]
    alter @vc4en[pulse] = [ 0 $ckh 0 $tpu $tpu 1 2 ]
    alter @vc4op[pulse] = [ 0 $ckl 0 $tpu $tpu 1 2 ]
    alter @vc4on[pulse] = [ 0 $ckh 0 $tpu $tpu 1 2 ]
    let tstop = $tpu + 150e-6
    stop when v(xdfe.vro) > $vro90
    tran 1p $&tstop 0 50n
    delete all
    let vr = v(xdfe.vro)
    meas tran tup when vr=$vro90 rise=1
    let up = 1e6 * (tup - $tpu)
    if $ramp = 0
      echo "vro_up_1ns_ramp_us = $&up"
    else
      echo "vro_up_10us_ramp_us = $&up"
    end
    destroy $curplot
    let rn = $ramp + 1
    set ramp = "$&rn"
  end
end

.endc
.end
