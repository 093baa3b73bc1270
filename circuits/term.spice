*==============================================================================
* term.spice    trimmed input termination, replica and trim comparator
*==============================================================================
.subckt term INP INN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMEN IREF RREF CMPCLK CMP
+ VCC VDD VSS

*------------------------------------------------------------------------------
* Bias from IREF (100 uA)
*------------------------------------------------------------------------------
XMB0     IREF   IREF   VSS    VSS    sg13_hv_nmos  w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u               $ input diode, 0.8 V at 100 uA
XMBX     TB     IREF   VSS    VSS    sg13_hv_nmos  w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u               $ 100 uA, VTERM follower base drop
XMBT     VTERM  IREF   VSS    VSS    sg13_hv_nmos  w=900u l=1u ng=90 as=174p ad=171p ps=954.8u pd=934.2u               $ 1.5 mA, VTERM follower

* trim-only currents, switched in their sources
XMBG     PG     IREF   SG     VSS    sg13_hv_nmos  w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u               $ 100 uA into the 4 mA gate line
XSWG     SG     TRIMEN VSS    VSS    sg13_lv_nmos  w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMBA     E      IREF   SA     VSS    sg13_hv_nmos  w=300u l=1u ng=30 as=60p ad=57p ps=332u pd=311.4u                   $ 0.5 mA preamp tail
XSWA     SA     TRIMEN VSS    VSS    sg13_lv_nmos  w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMBF1    F1     IREF   SF1    VSS    sg13_hv_nmos  w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u               $ 100 uA followers
XSWF1    SF1    TRIMEN VSS    VSS    sg13_lv_nmos  w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMBF2    F2     IREF   SF2    VSS    sg13_hv_nmos  w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XSWF2    SF2    TRIMEN VSS    VSS    sg13_lv_nmos  w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

*------------------------------------------------------------------------------
* 4 mA copies for the replica and RREF, on with TRIMEN
*------------------------------------------------------------------------------
XMQ0     PG     PG     VCC    VCC    sg13_hv_pmos  w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMQ1     NG     PG     VCC    VCC    sg13_hv_pmos  w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMG      NG     NG     NGS    VSS    sg13_hv_nmos  w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u               $ 1/40 of each copy
XRG      NGS    VSS    VSS    rppd w=1u l=15u b=0            $ 4 kohm, 0.4 V degeneration
XMGOFF   NG     ENB    VSS    VSS    sg13_hv_nmos  w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u               $ holds the copies off
XMSR     REP    NG     SSR    VSS    sg13_hv_nmos  w=640u l=1u ng=64 as=124.6p ad=121.6p ps=684.9u pd=664.3u           $ 4 mA, degenerated to match within 0.07%
XRSR     SSR    VSS    VSS    rppd w=40u l=15u b=0           $ 100 ohm
XMSD     SPIN   NG     SSD    VSS    sg13_hv_nmos  w=640u l=1u ng=64 as=124.6p ad=121.6p ps=684.9u pd=664.3u
XRSD     SSD    VSS    VSS    rppd w=40u l=15u b=0

*------------------------------------------------------------------------------
* VTERM, one Vbe and 100 mV below VCC
*------------------------------------------------------------------------------
* The follower runs at the level diodes' 50 uA an emitter and its base sits
* I R below VCC as theirs do, so VTERM and VTR agree within a few mV.
XRTB     VCC    TB     VSS    rppd w=1u l=2.98u b=0          $ 840 ohm, drop of XRXR with base current
XQT0     VCC    TB     VTERM  VSS    npn13G2 Nx=10           $ 30 emitters at 1.5 mA
XQT1     VCC    TB     VTERM  VSS    npn13G2 Nx=10
XQT2     VCC    TB     VTERM  VSS    npn13G2 Nx=10
XCT0     VTERM  VSS    cap_cmim w=50u l=50u                  $ 15 pF, 1.3 ohm at 8 GHz
XCT1     VTERM  VSS    cap_cmim w=50u l=50u
XCT2     VTERM  VSS    cap_cmim w=50u l=50u
XCT3     VTERM  VSS    cap_cmim w=50u l=50u

*------------------------------------------------------------------------------
* Positive leg, INP to VTERM
*------------------------------------------------------------------------------
XRFP     INP    VTERM  VSS    rppd w=16u l=3.55u b=0         $ fixed part, 62 ohm
XRP0     INP    SP0    VSS    rppd w=0.5u l=5.40u b=0        $ binary units of 0.14 mS
XMP0     SP0    G0     VTERM  VTERM  sg13_hv_pmos  w=2.23u l=0.4u ng=1 as=0.7582p ad=0.7582p ps=5.14u pd=5.14u         $ switch is 58% of the unit, 54 fF a leg
XRP1     INP    SP1    VSS    rppd w=0.5u l=2.56u b=0
XMP1     SP1    G1     VTERM  VTERM  sg13_hv_pmos  w=4.46u l=0.4u ng=1 as=1.516p ad=1.516p ps=9.6u pd=9.6u
XRP2     INP    SP2    VSS    rppd w=0.5u l=1.15u b=0
XMP2     SP2    G2     VTERM  VTERM  sg13_hv_pmos  w=8.92u l=0.4u ng=2 as=3.033p ad=1.695p ps=19.2u pd=9.68u
XRP3     INP    SP3    VSS    rppd w=1u l=1.14u b=0
XMP3     SP3    G3     VTERM  VTERM  sg13_hv_pmos  w=17.84u l=0.4u ng=4 as=4.728p ad=3.39p ps=28.88u pd=19.36u
XRP4     INP    SP4    VSS    rppd w=2u l=1.14u b=0
XMP4     SP4    G4     VTERM  VTERM  sg13_hv_pmos  w=35.68u l=0.4u ng=8 as=8.117p ad=6.779p ps=48.24u pd=38.72u
XRP5     INP    SP5    VSS    rppd w=4u l=1.13u b=0
XMP5     SP5    G5     VTERM  VTERM  sg13_hv_pmos  w=71.36u l=0.4u ng=16 as=14.9p ad=13.56p ps=86.96u pd=77.44u

*------------------------------------------------------------------------------
* Negative leg, INN to VTERM
*------------------------------------------------------------------------------
XRFN     INN    VTERM  VSS    rppd w=16u l=3.55u b=0         $ fixed part, 62 ohm
XRN0     INN    SN0    VSS    rppd w=0.5u l=5.40u b=0        $ binary units of 0.14 mS
XMN0     SN0    G0     VTERM  VTERM  sg13_hv_pmos  w=2.23u l=0.4u ng=1 as=0.7582p ad=0.7582p ps=5.14u pd=5.14u         $ switch is 58% of the unit, 54 fF a leg
XRN1     INN    SN1    VSS    rppd w=0.5u l=2.56u b=0
XMN1     SN1    G1     VTERM  VTERM  sg13_hv_pmos  w=4.46u l=0.4u ng=1 as=1.516p ad=1.516p ps=9.6u pd=9.6u
XRN2     INN    SN2    VSS    rppd w=0.5u l=1.15u b=0
XMN2     SN2    G2     VTERM  VTERM  sg13_hv_pmos  w=8.92u l=0.4u ng=2 as=3.033p ad=1.695p ps=19.2u pd=9.68u
XRN3     INN    SN3    VSS    rppd w=1u l=1.14u b=0
XMN3     SN3    G3     VTERM  VTERM  sg13_hv_pmos  w=17.84u l=0.4u ng=4 as=4.728p ad=3.39p ps=28.88u pd=19.36u
XRN4     INN    SN4    VSS    rppd w=2u l=1.14u b=0
XMN4     SN4    G4     VTERM  VTERM  sg13_hv_pmos  w=35.68u l=0.4u ng=8 as=8.117p ad=6.779p ps=48.24u pd=38.72u
XRN5     INN    SN5    VSS    rppd w=4u l=1.13u b=0
XMN5     SN5    G5     VTERM  VTERM  sg13_hv_pmos  w=71.36u l=0.4u ng=16 as=14.9p ad=13.56p ps=86.96u pd=77.44u

*------------------------------------------------------------------------------
* Replica leg, REP to VTR
*------------------------------------------------------------------------------
XRFR     REP    VTR    VSS    rppd w=16u l=3.55u b=0         $ fixed part, 62 ohm
XRR0     REP    SR0    VSS    rppd w=0.5u l=5.40u b=0        $ binary units of 0.14 mS
XMR0     SR0    G0     VTR    VTR    sg13_hv_pmos  w=2.23u l=0.4u ng=1 as=0.7582p ad=0.7582p ps=5.14u pd=5.14u         $ switch is 58% of the unit, 54 fF a leg
XRR1     REP    SR1    VSS    rppd w=0.5u l=2.56u b=0
XMR1     SR1    G1     VTR    VTR    sg13_hv_pmos  w=4.46u l=0.4u ng=1 as=1.516p ad=1.516p ps=9.6u pd=9.6u
XRR2     REP    SR2    VSS    rppd w=0.5u l=1.15u b=0
XMR2     SR2    G2     VTR    VTR    sg13_hv_pmos  w=8.92u l=0.4u ng=2 as=3.033p ad=1.695p ps=19.2u pd=9.68u
XRR3     REP    SR3    VSS    rppd w=1u l=1.14u b=0
XMR3     SR3    G3     VTR    VTR    sg13_hv_pmos  w=17.84u l=0.4u ng=4 as=4.728p ad=3.39p ps=28.88u pd=19.36u
XRR4     REP    SR4    VSS    rppd w=2u l=1.14u b=0
XMR4     SR4    G4     VTR    VTR    sg13_hv_pmos  w=35.68u l=0.4u ng=8 as=8.117p ad=6.779p ps=48.24u pd=38.72u
XRR5     REP    SR5    VSS    rppd w=4u l=1.13u b=0
XMR5     SR5    G5     VTR    VTR    sg13_hv_pmos  w=71.36u l=0.4u ng=16 as=14.9p ad=13.56p ps=86.96u pd=77.44u

*------------------------------------------------------------------------------
* Replica and reference level diodes
*------------------------------------------------------------------------------
* Both carry 4 mA at 50 uA an emitter, so SPIN sits exactly the RREF drop
* below VTR. The kit draws each npn13G2's emitter area with 10% sigma, so
* the diodes and the preamp pair are made of many separate instances.
XRXR     VCC    XR     VSS    rppd w=60u l=5.5u b=0          $ 25 ohm, 100 mV at 4 mA
* The replica's switches sit 0.1 V into triode at 4 mA, which raises its
* resistance over the legs' small-signal value by 1% (0.4% ff_cold, 2% ss_hot).
* XRXD is 0.6 ohm (1.2% of RREF) longer than XRXR to take that out.
XRXD     RREF   XD     VSS    rppd w=60u l=5.64u b=0         $ 25.6 ohm
XQR00    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR01    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR02    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR03    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR04    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR05    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR06    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR07    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR08    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR09    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR10    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR11    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR12    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR13    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR14    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR15    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR16    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR17    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR18    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR19    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR20    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR21    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR22    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR23    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR24    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR25    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR26    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR27    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR28    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR29    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR30    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR31    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR32    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR33    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR34    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR35    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR36    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR37    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR38    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR39    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR40    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR41    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR42    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR43    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR44    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR45    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR46    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR47    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR48    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR49    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR50    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR51    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR52    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR53    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR54    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR55    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR56    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR57    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR58    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR59    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR60    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR61    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR62    XR     XR     VTR    VSS    npn13G2 Nx=1
XQR63    XR     XR     VTR    VSS    npn13G2 Nx=1
XQD00    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD01    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD02    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD03    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD04    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD05    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD06    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD07    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD08    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD09    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD10    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD11    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD12    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD13    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD14    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD15    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD16    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD17    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD18    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD19    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD20    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD21    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD22    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD23    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD24    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD25    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD26    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD27    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD28    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD29    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD30    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD31    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD32    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD33    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD34    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD35    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD36    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD37    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD38    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD39    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD40    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD41    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD42    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD43    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD44    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD45    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD46    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD47    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD48    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD49    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD50    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD51    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD52    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD53    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD54    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD55    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD56    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD57    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD58    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD59    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD60    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD61    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD62    XD     XD     SPIN   VSS    npn13G2 Nx=1
XQD63    XD     XD     SPIN   VSS    npn13G2 Nx=1

*------------------------------------------------------------------------------
* Preamp, npn13G2 pair
*------------------------------------------------------------------------------
XRC      VCC    CS     VSS    rppd w=2u l=4.2u b=0           $ 570 ohm, holds Vce below 1.5 V
XRL1     CS     C1     VSS    rppd w=1u l=5.2u b=0           $ 1.4 kohm, gain 13
XRL2     CS     C2     VSS    rppd w=1u l=5.2u b=0
XQA00    C1     REP    E      VSS    npn13G2 Nx=1
XQA01    C1     REP    E      VSS    npn13G2 Nx=1
XQA02    C1     REP    E      VSS    npn13G2 Nx=1
XQA03    C1     REP    E      VSS    npn13G2 Nx=1
XQA04    C1     REP    E      VSS    npn13G2 Nx=1
XQA05    C1     REP    E      VSS    npn13G2 Nx=1
XQA06    C1     REP    E      VSS    npn13G2 Nx=1
XQA07    C1     REP    E      VSS    npn13G2 Nx=1
XQA08    C1     REP    E      VSS    npn13G2 Nx=1
XQA09    C1     REP    E      VSS    npn13G2 Nx=1
XQA10    C1     REP    E      VSS    npn13G2 Nx=1
XQA11    C1     REP    E      VSS    npn13G2 Nx=1
XQA12    C1     REP    E      VSS    npn13G2 Nx=1
XQA13    C1     REP    E      VSS    npn13G2 Nx=1
XQA14    C1     REP    E      VSS    npn13G2 Nx=1
XQA15    C1     REP    E      VSS    npn13G2 Nx=1
XQA16    C1     REP    E      VSS    npn13G2 Nx=1
XQA17    C1     REP    E      VSS    npn13G2 Nx=1
XQA18    C1     REP    E      VSS    npn13G2 Nx=1
XQA19    C1     REP    E      VSS    npn13G2 Nx=1
XQA20    C1     REP    E      VSS    npn13G2 Nx=1
XQA21    C1     REP    E      VSS    npn13G2 Nx=1
XQA22    C1     REP    E      VSS    npn13G2 Nx=1
XQA23    C1     REP    E      VSS    npn13G2 Nx=1
XQA24    C1     REP    E      VSS    npn13G2 Nx=1
XQA25    C1     REP    E      VSS    npn13G2 Nx=1
XQA26    C1     REP    E      VSS    npn13G2 Nx=1
XQA27    C1     REP    E      VSS    npn13G2 Nx=1
XQA28    C1     REP    E      VSS    npn13G2 Nx=1
XQA29    C1     REP    E      VSS    npn13G2 Nx=1
XQA30    C1     REP    E      VSS    npn13G2 Nx=1
XQA31    C1     REP    E      VSS    npn13G2 Nx=1
XQA32    C1     REP    E      VSS    npn13G2 Nx=1
XQA33    C1     REP    E      VSS    npn13G2 Nx=1
XQA34    C1     REP    E      VSS    npn13G2 Nx=1
XQA35    C1     REP    E      VSS    npn13G2 Nx=1
XQA36    C1     REP    E      VSS    npn13G2 Nx=1
XQA37    C1     REP    E      VSS    npn13G2 Nx=1
XQA38    C1     REP    E      VSS    npn13G2 Nx=1
XQA39    C1     REP    E      VSS    npn13G2 Nx=1
XQA40    C1     REP    E      VSS    npn13G2 Nx=1
XQA41    C1     REP    E      VSS    npn13G2 Nx=1
XQA42    C1     REP    E      VSS    npn13G2 Nx=1
XQA43    C1     REP    E      VSS    npn13G2 Nx=1
XQA44    C1     REP    E      VSS    npn13G2 Nx=1
XQA45    C1     REP    E      VSS    npn13G2 Nx=1
XQA46    C1     REP    E      VSS    npn13G2 Nx=1
XQA47    C1     REP    E      VSS    npn13G2 Nx=1
XQA48    C1     REP    E      VSS    npn13G2 Nx=1
XQA49    C1     REP    E      VSS    npn13G2 Nx=1
XQA50    C1     REP    E      VSS    npn13G2 Nx=1
XQA51    C1     REP    E      VSS    npn13G2 Nx=1
XQA52    C1     REP    E      VSS    npn13G2 Nx=1
XQA53    C1     REP    E      VSS    npn13G2 Nx=1
XQA54    C1     REP    E      VSS    npn13G2 Nx=1
XQA55    C1     REP    E      VSS    npn13G2 Nx=1
XQA56    C1     REP    E      VSS    npn13G2 Nx=1
XQA57    C1     REP    E      VSS    npn13G2 Nx=1
XQA58    C1     REP    E      VSS    npn13G2 Nx=1
XQA59    C1     REP    E      VSS    npn13G2 Nx=1
XQA60    C1     REP    E      VSS    npn13G2 Nx=1
XQA61    C1     REP    E      VSS    npn13G2 Nx=1
XQA62    C1     REP    E      VSS    npn13G2 Nx=1
XQA63    C1     REP    E      VSS    npn13G2 Nx=1
XQB00    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB01    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB02    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB03    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB04    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB05    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB06    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB07    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB08    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB09    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB10    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB11    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB12    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB13    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB14    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB15    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB16    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB17    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB18    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB19    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB20    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB21    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB22    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB23    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB24    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB25    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB26    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB27    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB28    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB29    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB30    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB31    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB32    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB33    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB34    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB35    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB36    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB37    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB38    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB39    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB40    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB41    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB42    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB43    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB44    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB45    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB46    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB47    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB48    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB49    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB50    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB51    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB52    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB53    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB54    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB55    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB56    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB57    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB58    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB59    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB60    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB61    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB62    C2     SPIN   E      VSS    npn13G2 Nx=1
XQB63    C2     SPIN   E      VSS    npn13G2 Nx=1

* followers to the latch input level
XQF10    CS     C1     F1     VSS    npn13G2 Nx=1
XQF11    CS     C1     F1     VSS    npn13G2 Nx=1
XQF12    CS     C1     F1     VSS    npn13G2 Nx=1
XQF13    CS     C1     F1     VSS    npn13G2 Nx=1
XQF20    CS     C2     F2     VSS    npn13G2 Nx=1
XQF21    CS     C2     F2     VSS    npn13G2 Nx=1
XQF22    CS     C2     F2     VSS    npn13G2 Nx=1
XQF23    CS     C2     F2     VSS    npn13G2 Nx=1

*------------------------------------------------------------------------------
* Clocked latch and output, VDD
*------------------------------------------------------------------------------
XMEI     ENB    TRIMEN VSS    VSS    sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEP     ENB    TRIMEN VDD    VDD    sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC1     CKB    CMPCLK CN     VSS    sg13_lv_nmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC2     CN     TRIMEN VSS    VSS    sg13_lv_nmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC3     CKB    CMPCLK VDD    VDD    sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC4     CKB    TRIMEN VDD    VDD    sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC5     CKI    CKB    VSS    VSS    sg13_lv_nmos  w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC6     CKI    CKB    VDD    VDD    sg13_lv_pmos  w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

XML0     TL     CKI    VSS    VSS    sg13_lv_nmos  w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XML1     DI1    F1     TL     VSS    sg13_hv_nmos  w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                 $ thick oxide, F1 rises to 2 V when idle
XML2     DI2    F2     TL     VSS    sg13_hv_nmos  w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XML3     OUTA   OUTB   DI1    VSS    sg13_lv_nmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML4     OUTB   OUTA   DI2    VSS    sg13_lv_nmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML5     OUTA   OUTB   VDD    VDD    sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML6     OUTB   OUTA   VDD    VDD    sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML7     OUTA   CKI    VDD    VDD    sg13_lv_pmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML8     OUTB   CKI    VDD    VDD    sg13_lv_pmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML9     DI1    CKI    VDD    VDD    sg13_lv_pmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML10    DI2    CKI    VDD    VDD    sg13_lv_pmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* set-reset latch, CMP high when OUTA falls
XMS1     Q      OUTA   VDD    VDD    sg13_lv_pmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2     Q      QB     VDD    VDD    sg13_lv_pmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3     Q      OUTA   QN1    VSS    sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4     QN1    QB     VSS    VSS    sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5     QB     OUTB   VDD    VDD    sg13_lv_pmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS6     QB     Q      VDD    VDD    sg13_lv_pmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS7     QB     OUTB   QN2    VSS    sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS8     QN2    Q      QN3    VSS    sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS9     QB     TRIMEN VDD    VDD    sg13_lv_pmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ CMP low while TRIMEN is low
XMS10    QN3    TRIMEN VSS    VSS    sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO1     CMP    QB     VSS    VSS    sg13_lv_nmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO2     CMP    QB     VDD    VDD    sg13_lv_pmos  w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMO3     QD     Q      VSS    VSS    sg13_lv_nmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u               $ balances the latch load
XMO4     QD     Q      VDD    VDD    sg13_lv_pmos  w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

*------------------------------------------------------------------------------
* Code level shifters, 0/VDD to 0/VCC switch gates
*------------------------------------------------------------------------------
XLI0     TB0    TRIM0  VSS    VSS    sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLJ0     TB0    TRIM0  VDD    VDD    sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLA0     X0     TRIM0  VSS    VSS    sg13_hv_nmos  w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u              $ pull-downs win at 1.14 V
XLB0     Y0     TB0    VSS    VSS    sg13_hv_nmos  w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XLC0     X0     Y0     VCC    VCC    sg13_hv_pmos  w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLD0     Y0     X0     VCC    VCC    sg13_hv_pmos  w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLN0     G0     Y0     VSS    VSS    sg13_hv_nmos  w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u               $ gate line of three switches
XLP0     G0     Y0     VCC    VCC    sg13_hv_pmos  w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

XLI1     TB1    TRIM1  VSS    VSS    sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLJ1     TB1    TRIM1  VDD    VDD    sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLA1     X1     TRIM1  VSS    VSS    sg13_hv_nmos  w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XLB1     Y1     TB1    VSS    VSS    sg13_hv_nmos  w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XLC1     X1     Y1     VCC    VCC    sg13_hv_pmos  w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLD1     Y1     X1     VCC    VCC    sg13_hv_pmos  w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLN1     G1     Y1     VSS    VSS    sg13_hv_nmos  w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLP1     G1     Y1     VCC    VCC    sg13_hv_pmos  w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

XLI2     TB2    TRIM2  VSS    VSS    sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLJ2     TB2    TRIM2  VDD    VDD    sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLA2     X2     TRIM2  VSS    VSS    sg13_hv_nmos  w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XLB2     Y2     TB2    VSS    VSS    sg13_hv_nmos  w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XLC2     X2     Y2     VCC    VCC    sg13_hv_pmos  w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLD2     Y2     X2     VCC    VCC    sg13_hv_pmos  w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLN2     G2     Y2     VSS    VSS    sg13_hv_nmos  w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLP2     G2     Y2     VCC    VCC    sg13_hv_pmos  w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

XLI3     TB3    TRIM3  VSS    VSS    sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLJ3     TB3    TRIM3  VDD    VDD    sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLA3     X3     TRIM3  VSS    VSS    sg13_hv_nmos  w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XLB3     Y3     TB3    VSS    VSS    sg13_hv_nmos  w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XLC3     X3     Y3     VCC    VCC    sg13_hv_pmos  w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLD3     Y3     X3     VCC    VCC    sg13_hv_pmos  w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLN3     G3     Y3     VSS    VSS    sg13_hv_nmos  w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XLP3     G3     Y3     VCC    VCC    sg13_hv_pmos  w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

XLI4     TB4    TRIM4  VSS    VSS    sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLJ4     TB4    TRIM4  VDD    VDD    sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLA4     X4     TRIM4  VSS    VSS    sg13_hv_nmos  w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XLB4     Y4     TB4    VSS    VSS    sg13_hv_nmos  w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XLC4     X4     Y4     VCC    VCC    sg13_hv_pmos  w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLD4     Y4     X4     VCC    VCC    sg13_hv_pmos  w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLN4     G4     Y4     VSS    VSS    sg13_hv_nmos  w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XLP4     G4     Y4     VCC    VCC    sg13_hv_pmos  w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

XLI5     TB5    TRIM5  VSS    VSS    sg13_lv_nmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLJ5     TB5    TRIM5  VDD    VDD    sg13_lv_pmos  w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLA5     X5     TRIM5  VSS    VSS    sg13_hv_nmos  w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XLB5     Y5     TB5    VSS    VSS    sg13_hv_nmos  w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XLC5     X5     Y5     VCC    VCC    sg13_hv_pmos  w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLD5     Y5     X5     VCC    VCC    sg13_hv_pmos  w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLN5     G5     Y5     VSS    VSS    sg13_hv_nmos  w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XLP5     G5     Y5     VCC    VCC    sg13_hv_pmos  w=32u l=0.4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

.ends term
