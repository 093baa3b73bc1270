*==============================================================================
* phase_div8.spice    self-correcting Johnson counter, eight 250 MHz phases
*==============================================================================
.subckt phase_div8 CK PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 VDD VSS

* clock phases
XMC1N   CKN    CK     VSS    VSS    sg13_lv_nmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMC1P   CKN    CK     VDD    VDD    sg13_lv_pmos  w=4u     l=0.13u  ng=1
+       as=1.36p    ad=1.36p    ps=8.68u    pd=8.68u          $ one stage, opens the slaves
XMC2N   CKX    CK     VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMC2P   CKX    CK     VDD    VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMC3N   CKP    CKX    VSS    VSS    sg13_lv_nmos  w=6u     l=0.13u  ng=1
+       as=2.04p    ad=2.04p    ps=12.68u   pd=12.68u
XMC3P   CKP    CKX    VDD    VDD    sg13_lv_pmos  w=12u    l=0.13u  ng=1
+       as=4.08p    ad=4.08p    ps=24.68u   pd=24.68u
XMC4N   CKN    CKP    VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XMC4P   CKN    CKP    VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u          $ aligns the two phases
XMC5N   CKP    CKN    VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XMC5P   CKP    CKN    VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* Every flop changes on the falling CK edge: the master is transparent while
* CK is high, the slave while CK is low. Both latches are differential, so a
* state bit and its complement switch together.

* stage 0
XMM0AP1 NM0AP  QBI3   VDD    VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMM0AN3 NM0AP  QBI3   VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds the stack node
XMM0AP2 M0     CKN    NM0AP  VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMM0AN2 M0     CKP    NM0AN  VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMM0AN1 NM0AN  QBI3   VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMM0BP1 NM0BP  QI3    VDD    VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMM0BN3 NM0BP  QI3    VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds the stack node
XMM0BP2 MB0    CKN    NM0BP  VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMM0BN2 MB0    CKP    NM0BN  VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMM0BN1 NM0BN  QI3    VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMM0CN  M0     MB0    VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XMM0CP  M0     MB0    VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ weak keeper
XMM0DN  MB0    M0     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XMM0DP  MB0    M0     VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ weak keeper
XMS0AP1 NS0AP  MB0    VDD    VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMS0AN3 NS0AP  MB0    VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds the stack node
XMS0AP2 Q0     CKP    NS0AP  VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMS0AN2 Q0     CKN    NS0AN  VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMS0AN1 NS0AN  MB0    VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMS0BP1 NS0BP  M0     VDD    VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMS0BN3 NS0BP  M0     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds the stack node
XMS0BP2 QB0    CKP    NS0BP  VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMS0BN2 QB0    CKN    NS0BN  VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMS0BN1 NS0BN  M0     VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMS0CN  Q0     QB0    VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XMS0CP  Q0     QB0    VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ weak keeper
XMS0DN  QB0    Q0     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XMS0DP  QB0    Q0     VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ weak keeper

* stage 1
XMM1AP1 NM1AP  DB1    VDD    VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMM1AN3 NM1AP  DB1    VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds the stack node
XMM1AP2 M1     CKN    NM1AP  VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMM1AN2 M1     CKP    NM1AN  VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMM1AN1 NM1AN  DB1    VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMM1BP1 NM1BP  D1     VDD    VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMM1BN3 NM1BP  D1     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds the stack node
XMM1BP2 MB1    CKN    NM1BP  VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMM1BN2 MB1    CKP    NM1BN  VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMM1BN1 NM1BN  D1     VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMM1CN  M1     MB1    VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XMM1CP  M1     MB1    VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ weak keeper
XMM1DN  MB1    M1     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XMM1DP  MB1    M1     VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ weak keeper
XMS1AP1 NS1AP  MB1    VDD    VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMS1AN3 NS1AP  MB1    VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds the stack node
XMS1AP2 Q1     CKP    NS1AP  VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMS1AN2 Q1     CKN    NS1AN  VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMS1AN1 NS1AN  MB1    VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMS1BP1 NS1BP  M1     VDD    VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMS1BN3 NS1BP  M1     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds the stack node
XMS1BP2 QB1    CKP    NS1BP  VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMS1BN2 QB1    CKN    NS1BN  VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMS1BN1 NS1BN  M1     VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMS1CN  Q1     QB1    VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XMS1CP  Q1     QB1    VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ weak keeper
XMS1DN  QB1    Q1     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XMS1DP  QB1    Q1     VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ weak keeper

* stage 2
XMM2AP1 NM2AP  QI1    VDD    VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMM2AN3 NM2AP  QI1    VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds the stack node
XMM2AP2 M2     CKN    NM2AP  VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMM2AN2 M2     CKP    NM2AN  VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMM2AN1 NM2AN  QI1    VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMM2BP1 NM2BP  QBI1   VDD    VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMM2BN3 NM2BP  QBI1   VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds the stack node
XMM2BP2 MB2    CKN    NM2BP  VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMM2BN2 MB2    CKP    NM2BN  VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMM2BN1 NM2BN  QBI1   VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMM2CN  M2     MB2    VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XMM2CP  M2     MB2    VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ weak keeper
XMM2DN  MB2    M2     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XMM2DP  MB2    M2     VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ weak keeper
XMS2AP1 NS2AP  MB2    VDD    VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMS2AN3 NS2AP  MB2    VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds the stack node
XMS2AP2 Q2     CKP    NS2AP  VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMS2AN2 Q2     CKN    NS2AN  VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMS2AN1 NS2AN  MB2    VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMS2BP1 NS2BP  M2     VDD    VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMS2BN3 NS2BP  M2     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds the stack node
XMS2BP2 QB2    CKP    NS2BP  VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMS2BN2 QB2    CKN    NS2BN  VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMS2BN1 NS2BN  M2     VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMS2CN  Q2     QB2    VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XMS2CP  Q2     QB2    VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ weak keeper
XMS2DN  QB2    Q2     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XMS2DP  QB2    Q2     VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ weak keeper

* stage 3
XMM3AP1 NM3AP  QI2    VDD    VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMM3AN3 NM3AP  QI2    VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds the stack node
XMM3AP2 M3     CKN    NM3AP  VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMM3AN2 M3     CKP    NM3AN  VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMM3AN1 NM3AN  QI2    VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMM3BP1 NM3BP  QBI2   VDD    VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMM3BN3 NM3BP  QBI2   VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds the stack node
XMM3BP2 MB3    CKN    NM3BP  VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMM3BN2 MB3    CKP    NM3BN  VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMM3BN1 NM3BN  QBI2   VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMM3CN  M3     MB3    VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XMM3CP  M3     MB3    VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ weak keeper
XMM3DN  MB3    M3     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XMM3DP  MB3    M3     VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ weak keeper
XMS3AP1 NS3AP  MB3    VDD    VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMS3AN3 NS3AP  MB3    VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds the stack node
XMS3AP2 Q3     CKP    NS3AP  VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMS3AN2 Q3     CKN    NS3AN  VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMS3AN1 NS3AN  MB3    VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMS3BP1 NS3BP  M3     VDD    VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMS3BN3 NS3BP  M3     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds the stack node
XMS3BP2 QB3    CKP    NS3BP  VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMS3BN2 QB3    CKN    NS3BN  VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMS3BN1 NS3BN  M3     VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMS3CN  Q3     QB3    VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XMS3CP  Q3     QB3    VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ weak keeper
XMS3DN  QB3    Q3     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XMS3DP  QB3    Q3     VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.3u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ weak keeper

* fan-out inverters, one on every state node for equal phase delay
XMF0N   QI0    Q0     VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XMF0P   QI0    Q0     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMG0N   QBI0   QB0    VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XMG0P   QBI0   QB0    VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMF1N   QI1    Q1     VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XMF1P   QI1    Q1     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMG1N   QBI1   QB1    VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XMG1P   QBI1   QB1    VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMF2N   QI2    Q2     VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XMF2P   QI2    Q2     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMG2N   QBI2   QB2    VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XMG2P   QBI2   QB2    VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMF3N   QI3    Q3     VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XMF3P   QI3    Q3     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMG3N   QBI3   QB3    VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XMG3P   QBI3   QB3    VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* self-correction, D1 = Q0 (Q2 + ~Q3)
* Any of the eight unused states reaches the count within five clocks. NO1 is
* pulled low only while both PMOS beside it are off, so it never fights DB1.
XMA1    NA1    QI0    VDD    VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMA2    D1     QI2    NA1    VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMA3    D1     QBI3   NA1    VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMA4    D1     QI2    NA2    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMA5    NA2    QBI3   VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMA6    D1     QI0    VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XMO1    NO1    QBI2   VDD    VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMO2    DB1    QI3    NO1    VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMO3    DB1    QBI0   VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMO4    DB1    QBI0   NO2    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMO5    NO2    QBI2   VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMO6    NO2    QI3    VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMO7    NO1    QBI2   NO3    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds NO1
XMO8    NO3    QI3    VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds NO1

* phase drivers
* Each PH rises when its state node falls, through the slave NMOS that the
* one-stage CKN opens.
XMB0AN  P0A    QB0    VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XMB0AP  P0A    QB0    VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMB0BN  P0B    P0A    VSS    VSS    sg13_lv_nmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMB0BP  P0B    P0A    VDD    VDD    sg13_lv_pmos  w=4u     l=0.13u  ng=1
+       as=1.36p    ad=1.36p    ps=8.68u    pd=8.68u
XMB0CN  PH0    P0B    VSS    VSS    sg13_lv_nmos  w=8u     l=0.13u  ng=1
+       as=2.72p    ad=2.72p    ps=16.68u   pd=16.68u
XMB0CP  PH0    P0B    VDD    VDD    sg13_lv_pmos  w=16u    l=0.13u  ng=1
+       as=5.44p    ad=5.44p    ps=32.68u   pd=32.68u         $ nine capture8 and 150 fF
XMB4AN  P4A    Q0     VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XMB4AP  P4A    Q0     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMB4BN  P4B    P4A    VSS    VSS    sg13_lv_nmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMB4BP  P4B    P4A    VDD    VDD    sg13_lv_pmos  w=4u     l=0.13u  ng=1
+       as=1.36p    ad=1.36p    ps=8.68u    pd=8.68u
XMB4CN  PH4    P4B    VSS    VSS    sg13_lv_nmos  w=8u     l=0.13u  ng=1
+       as=2.72p    ad=2.72p    ps=16.68u   pd=16.68u
XMB4CP  PH4    P4B    VDD    VDD    sg13_lv_pmos  w=16u    l=0.13u  ng=1
+       as=5.44p    ad=5.44p    ps=32.68u   pd=32.68u         $ nine capture8 and 150 fF
XMB1AN  P1A    QB1    VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XMB1AP  P1A    QB1    VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMB1BN  P1B    P1A    VSS    VSS    sg13_lv_nmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMB1BP  P1B    P1A    VDD    VDD    sg13_lv_pmos  w=4u     l=0.13u  ng=1
+       as=1.36p    ad=1.36p    ps=8.68u    pd=8.68u
XMB1CN  PH1    P1B    VSS    VSS    sg13_lv_nmos  w=8u     l=0.13u  ng=1
+       as=2.72p    ad=2.72p    ps=16.68u   pd=16.68u
XMB1CP  PH1    P1B    VDD    VDD    sg13_lv_pmos  w=16u    l=0.13u  ng=1
+       as=5.44p    ad=5.44p    ps=32.68u   pd=32.68u         $ nine capture8 and 150 fF
XMB5AN  P5A    Q1     VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XMB5AP  P5A    Q1     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMB5BN  P5B    P5A    VSS    VSS    sg13_lv_nmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMB5BP  P5B    P5A    VDD    VDD    sg13_lv_pmos  w=4u     l=0.13u  ng=1
+       as=1.36p    ad=1.36p    ps=8.68u    pd=8.68u
XMB5CN  PH5    P5B    VSS    VSS    sg13_lv_nmos  w=8u     l=0.13u  ng=1
+       as=2.72p    ad=2.72p    ps=16.68u   pd=16.68u
XMB5CP  PH5    P5B    VDD    VDD    sg13_lv_pmos  w=16u    l=0.13u  ng=1
+       as=5.44p    ad=5.44p    ps=32.68u   pd=32.68u         $ nine capture8 and 150 fF
XMB2AN  P2A    QB2    VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XMB2AP  P2A    QB2    VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMB2BN  P2B    P2A    VSS    VSS    sg13_lv_nmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMB2BP  P2B    P2A    VDD    VDD    sg13_lv_pmos  w=4u     l=0.13u  ng=1
+       as=1.36p    ad=1.36p    ps=8.68u    pd=8.68u
XMB2CN  PH2    P2B    VSS    VSS    sg13_lv_nmos  w=8u     l=0.13u  ng=1
+       as=2.72p    ad=2.72p    ps=16.68u   pd=16.68u
XMB2CP  PH2    P2B    VDD    VDD    sg13_lv_pmos  w=16u    l=0.13u  ng=1
+       as=5.44p    ad=5.44p    ps=32.68u   pd=32.68u         $ nine capture8 and 150 fF
XMB6AN  P6A    Q2     VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XMB6AP  P6A    Q2     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMB6BN  P6B    P6A    VSS    VSS    sg13_lv_nmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMB6BP  P6B    P6A    VDD    VDD    sg13_lv_pmos  w=4u     l=0.13u  ng=1
+       as=1.36p    ad=1.36p    ps=8.68u    pd=8.68u
XMB6CN  PH6    P6B    VSS    VSS    sg13_lv_nmos  w=8u     l=0.13u  ng=1
+       as=2.72p    ad=2.72p    ps=16.68u   pd=16.68u
XMB6CP  PH6    P6B    VDD    VDD    sg13_lv_pmos  w=16u    l=0.13u  ng=1
+       as=5.44p    ad=5.44p    ps=32.68u   pd=32.68u         $ nine capture8 and 150 fF
XMB3AN  P3A    QB3    VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XMB3AP  P3A    QB3    VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMB3BN  P3B    P3A    VSS    VSS    sg13_lv_nmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMB3BP  P3B    P3A    VDD    VDD    sg13_lv_pmos  w=4u     l=0.13u  ng=1
+       as=1.36p    ad=1.36p    ps=8.68u    pd=8.68u
XMB3CN  PH3    P3B    VSS    VSS    sg13_lv_nmos  w=8u     l=0.13u  ng=1
+       as=2.72p    ad=2.72p    ps=16.68u   pd=16.68u
XMB3CP  PH3    P3B    VDD    VDD    sg13_lv_pmos  w=16u    l=0.13u  ng=1
+       as=5.44p    ad=5.44p    ps=32.68u   pd=32.68u         $ nine capture8 and 150 fF
XMB7AN  P7A    Q3     VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XMB7AP  P7A    Q3     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMB7BN  P7B    P7A    VSS    VSS    sg13_lv_nmos  w=2u     l=0.13u  ng=1
+       as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XMB7BP  P7B    P7A    VDD    VDD    sg13_lv_pmos  w=4u     l=0.13u  ng=1
+       as=1.36p    ad=1.36p    ps=8.68u    pd=8.68u
XMB7CN  PH7    P7B    VSS    VSS    sg13_lv_nmos  w=8u     l=0.13u  ng=1
+       as=2.72p    ad=2.72p    ps=16.68u   pd=16.68u
XMB7CP  PH7    P7B    VDD    VDD    sg13_lv_pmos  w=16u    l=0.13u  ng=1
+       as=5.44p    ad=5.44p    ps=32.68u   pd=32.68u         $ nine capture8 and 150 fF

.ends phase_div8
