*==============================================================================
* capture8.spice    eight TSPC capture flops with static outputs
*==============================================================================
.subckt capture8 D PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS

* data delay
* The line is delayed by about 0.8 of the PH path delay, so the flops sample
* near mid-bit at every corner. Timing margins are measured at DS.
XMD1N   DLY1   D      VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XMD1P   DLY1   D      VDD    VDD    sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
+       as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u          $ light load on the line
XMD2N   DLY2   DLY1   VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XMD2P   DLY2   DLY1   VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMD3N   DLY3   DLY2   VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XMD3P   DLY3   DLY2   VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMD4N   DLY4   DLY3   VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XMD4P   DLY4   DLY3   VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMD5N   DLY5   DLY4   VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XMD5P   DLY5   DLY4   VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMD6N   DLY6   DLY5   VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XMD6P   DLY6   DLY5   VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XMD7N   DLY7   DLY6   VSS    VSS    sg13_lv_nmos  w=1.5u   l=0.13u  ng=1
+       as=0.51p    ad=0.51p    ps=3.68u    pd=3.68u
XMD7P   DLY7   DLY6   VDD    VDD    sg13_lv_pmos  w=3u     l=0.13u  ng=1
+       as=1.02p    ad=1.02p    ps=6.68u    pd=6.68u
XMD8N   DS     DLY7   VSS    VSS    sg13_lv_nmos  w=3u     l=0.13u  ng=1
+       as=1.02p    ad=1.02p    ps=6.68u    pd=6.68u
XMD8P   DS     DLY7   VDD    VDD    sg13_lv_pmos  w=6u     l=0.13u  ng=1
+       as=2.04p    ad=2.04p    ps=12.68u   pd=12.68u         $ eight flop inputs

* flop 0
* U is pulled low while DS is high, and a weak PMOS keeps Y at VDD while Z is
* low. Both nodes floated before and were lifted above VDD by PH and DS edges.
XM0A    U0     DS     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM0L    U0     DS     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds U low
XM0B    X0     PH0    U0     VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM0C    X0     DS     VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM0D    Y0     PH0    VDD    VDD    sg13_lv_pmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u          $ halved, precharge has 2 ns
XM0M    Y0     Z0     VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ weak, so E and F win
XM0E    Y0     X0     V0     VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM0F    V0     PH0    VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM0G    Z0     Y0     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM0H    Z0     PH0    W0     VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM0I    W0     Y0     VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
* Z would leak away within the 4 ns word, so a weak keeper holds it.
XM0J    Z0     Q0     VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.5u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ keeper
XM0K    Z0     Q0     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.5u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ keeper
XM0ON   Q0     Z0     VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM0OP   Q0     Z0     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* flop 1
XM1A    U1     DS     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM1L    U1     DS     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds U low
XM1B    X1     PH1    U1     VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM1C    X1     DS     VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM1D    Y1     PH1    VDD    VDD    sg13_lv_pmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u          $ halved, precharge has 2 ns
XM1M    Y1     Z1     VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ weak, so E and F win
XM1E    Y1     X1     V1     VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM1F    V1     PH1    VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM1G    Z1     Y1     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM1H    Z1     PH1    W1     VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM1I    W1     Y1     VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM1J    Z1     Q1     VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.5u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ keeper
XM1K    Z1     Q1     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.5u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ keeper
XM1ON   Q1     Z1     VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM1OP   Q1     Z1     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* flop 2
XM2A    U2     DS     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM2L    U2     DS     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds U low
XM2B    X2     PH2    U2     VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM2C    X2     DS     VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM2D    Y2     PH2    VDD    VDD    sg13_lv_pmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u          $ halved, precharge has 2 ns
XM2M    Y2     Z2     VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ weak, so E and F win
XM2E    Y2     X2     V2     VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM2F    V2     PH2    VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM2G    Z2     Y2     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM2H    Z2     PH2    W2     VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM2I    W2     Y2     VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM2J    Z2     Q2     VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.5u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ keeper
XM2K    Z2     Q2     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.5u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ keeper
XM2ON   Q2     Z2     VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM2OP   Q2     Z2     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* flop 3
XM3A    U3     DS     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM3L    U3     DS     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds U low
XM3B    X3     PH3    U3     VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM3C    X3     DS     VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM3D    Y3     PH3    VDD    VDD    sg13_lv_pmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u          $ halved, precharge has 2 ns
XM3M    Y3     Z3     VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ weak, so E and F win
XM3E    Y3     X3     V3     VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM3F    V3     PH3    VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM3G    Z3     Y3     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM3H    Z3     PH3    W3     VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM3I    W3     Y3     VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM3J    Z3     Q3     VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.5u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ keeper
XM3K    Z3     Q3     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.5u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ keeper
XM3ON   Q3     Z3     VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM3OP   Q3     Z3     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* flop 4
XM4A    U4     DS     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM4L    U4     DS     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds U low
XM4B    X4     PH4    U4     VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM4C    X4     DS     VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM4D    Y4     PH4    VDD    VDD    sg13_lv_pmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u          $ halved, precharge has 2 ns
XM4M    Y4     Z4     VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ weak, so E and F win
XM4E    Y4     X4     V4     VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM4F    V4     PH4    VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM4G    Z4     Y4     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM4H    Z4     PH4    W4     VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM4I    W4     Y4     VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM4J    Z4     Q4     VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.5u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ keeper
XM4K    Z4     Q4     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.5u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ keeper
XM4ON   Q4     Z4     VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM4OP   Q4     Z4     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* flop 5
XM5A    U5     DS     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM5L    U5     DS     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds U low
XM5B    X5     PH5    U5     VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM5C    X5     DS     VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM5D    Y5     PH5    VDD    VDD    sg13_lv_pmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u          $ halved, precharge has 2 ns
XM5M    Y5     Z5     VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ weak, so E and F win
XM5E    Y5     X5     V5     VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM5F    V5     PH5    VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM5G    Z5     Y5     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM5H    Z5     PH5    W5     VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM5I    W5     Y5     VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM5J    Z5     Q5     VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.5u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ keeper
XM5K    Z5     Q5     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.5u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ keeper
XM5ON   Q5     Z5     VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM5OP   Q5     Z5     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* flop 6
XM6A    U6     DS     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM6L    U6     DS     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds U low
XM6B    X6     PH6    U6     VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM6C    X6     DS     VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM6D    Y6     PH6    VDD    VDD    sg13_lv_pmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u          $ halved, precharge has 2 ns
XM6M    Y6     Z6     VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ weak, so E and F win
XM6E    Y6     X6     V6     VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM6F    V6     PH6    VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM6G    Z6     Y6     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM6H    Z6     PH6    W6     VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM6I    W6     Y6     VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM6J    Z6     Q6     VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.5u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ keeper
XM6K    Z6     Q6     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.5u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ keeper
XM6ON   Q6     Z6     VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM6OP   Q6     Z6     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* flop 7
XM7A    U7     DS     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM7L    U7     DS     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ minimum, holds U low
XM7B    X7     PH7    U7     VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM7C    X7     DS     VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM7D    Y7     PH7    VDD    VDD    sg13_lv_pmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u          $ halved, precharge has 2 ns
XM7M    Y7     Z7     VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ weak, so E and F win
XM7E    Y7     X7     V7     VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM7F    V7     PH7    VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM7G    Z7     Y7     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM7H    Z7     PH7    W7     VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM7I    W7     Y7     VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM7J    Z7     Q7     VDD    VDD    sg13_lv_pmos  w=0.3u   l=0.5u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ keeper
XM7K    Z7     Q7     VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.5u   ng=1
+       as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u          $ keeper
XM7ON   Q7     Z7     VSS    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM7OP   Q7     Z7     VDD    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
+       as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

.ends capture8
