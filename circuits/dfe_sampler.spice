*==============================================================================
* dfe_sampler.spice    data sampling latch, arrayed and neutralized input
*==============================================================================
.subckt dfe_sampler DP DN CKP CKN QP QN VB VCC VSS

*------------------------------------------------------------------------------
* Loads
*------------------------------------------------------------------------------
* Low loads let the outputs forget the held decision within the track half
* period. With 150 ohm at 2 mA about 6 mV of the held swing was left at the
* sampling edge, which leaned each decision toward its last one by 1.7 mV.
XRP    VCC   QP    VSS  rppd  w=6u  l=2.064u  b=0    $ 100 ohm, 300 mV at 3 mA, wide for matching
XRN    VCC   QN    VSS  rppd  w=6u  l=2.064u  b=0

*------------------------------------------------------------------------------
* Data pair, transparent while CKP is high
*------------------------------------------------------------------------------
* The data pair's area mismatch is most of the sampler's offset. Each side is
* twelve separate Nx=1 devices, because the kit draws one area mismatch per
* instance whatever its Nx, so the offset falls only with the instance count.
* Sixteen a side slowed the summer and the outputs too far (h1 settling 43 ps
* and memory split 2.6 mV at tt).
XQDA0  QN    DP    ED   VSS  npn13G2  Nx=1        $ 0.125 mA each
XQDA1  QN    DP    ED   VSS  npn13G2  Nx=1
XQDA2  QN    DP    ED   VSS  npn13G2  Nx=1
XQDA3  QN    DP    ED   VSS  npn13G2  Nx=1
XQDA4  QN    DP    ED   VSS  npn13G2  Nx=1
XQDA5  QN    DP    ED   VSS  npn13G2  Nx=1
XQDA6  QN    DP    ED   VSS  npn13G2  Nx=1
XQDA7  QN    DP    ED   VSS  npn13G2  Nx=1
XQDA8  QN    DP    ED   VSS  npn13G2  Nx=1
XQDA9  QN    DP    ED   VSS  npn13G2  Nx=1
XQDA10 QN    DP    ED   VSS  npn13G2  Nx=1
XQDA11 QN    DP    ED   VSS  npn13G2  Nx=1
XQDB0  QP    DN    ED   VSS  npn13G2  Nx=1
XQDB1  QP    DN    ED   VSS  npn13G2  Nx=1
XQDB2  QP    DN    ED   VSS  npn13G2  Nx=1
XQDB3  QP    DN    ED   VSS  npn13G2  Nx=1
XQDB4  QP    DN    ED   VSS  npn13G2  Nx=1
XQDB5  QP    DN    ED   VSS  npn13G2  Nx=1
XQDB6  QP    DN    ED   VSS  npn13G2  Nx=1
XQDB7  QP    DN    ED   VSS  npn13G2  Nx=1
XQDB8  QP    DN    ED   VSS  npn13G2  Nx=1
XQDB9  QP    DN    ED   VSS  npn13G2  Nx=1
XQDB10 QP    DN    ED   VSS  npn13G2  Nx=1
XQDB11 QP    DN    ED   VSS  npn13G2  Nx=1

*------------------------------------------------------------------------------
* Neutralization
*------------------------------------------------------------------------------
* Base-emitter-shorted copies cross-couple the data pair's collector-base
* capacitance. This removes its Miller load from the summer and the kick of the
* regenerating outputs back into the summer at the sampling edge. Only their
* capacitance matters, so two Nx=6 devices a side match the twelve Nx=1 data
* devices at a sixth of the instances.
XQNA0  QP    DP    DP   VSS  npn13G2  Nx=6
XQNA1  QP    DP    DP   VSS  npn13G2  Nx=6
XQNB0  QN    DN    DN   VSS  npn13G2  Nx=6
XQNB1  QN    DN    DN   VSS  npn13G2  Nx=6

*------------------------------------------------------------------------------
* Hold pair
*------------------------------------------------------------------------------
* Four devices a side. A single hold pair at 3 mA runs near high injection,
* where its area mismatch reaches the input almost one to one.
XQXA0  QN    QP    EX   VSS  npn13G2  Nx=1
XQXA1  QN    QP    EX   VSS  npn13G2  Nx=1
XQXA2  QN    QP    EX   VSS  npn13G2  Nx=1
XQXA3  QN    QP    EX   VSS  npn13G2  Nx=1
XQXB0  QP    QN    EX   VSS  npn13G2  Nx=1
XQXB1  QP    QN    EX   VSS  npn13G2  Nx=1
XQXB2  QP    QN    EX   VSS  npn13G2  Nx=1
XQXB3  QP    QN    EX   VSS  npn13G2  Nx=1

*------------------------------------------------------------------------------
* Clock pair and tail
*------------------------------------------------------------------------------
XQCT0  ED    CKP   ET   VSS  npn13G2  Nx=1           $ 1.5 mA each, near peak fT
XQCT1  ED    CKP   ET   VSS  npn13G2  Nx=1
XQCH0  EX    CKN   ET   VSS  npn13G2  Nx=1
XQCH1  EX    CKN   ET   VSS  npn13G2  Nx=1
XMT    ET    VB    VSS  VSS  sg13_lv_nmos  w=240u  l=1u  ng=30
+      as=47.5p  ad=47.5p  ps=264.5u  pd=264.5u        $ 30 bias units, 3 mA

.ends dfe_sampler
