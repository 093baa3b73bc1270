*==============================================================================
* ctle.spice    two-stage npn13G2 CTLE, collector outputs
*==============================================================================

.subckt ctle INP INN OUTP OUTN GHF0 GHF1 GHF2 GHF3 GLF0 GLF1 GLF2 IB VCC VDD VSS

*------------------------------------------------------------------------------
* Bias
*------------------------------------------------------------------------------
XMB0 IB IB VSS VSS sg13_lv_nmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ unit finger, 100 uA

*------------------------------------------------------------------------------
* HF stage
*------------------------------------------------------------------------------
* input pair
* The kit draws one area mismatch for each npn13G2 instance whatever its Nx, and
* this pair's offset reaches the output through the DC gain that GHF sets, so
* each side is four Nx=1 instances rather than one larger device. The draw also
* scales the ohmic emitter resistance, so less current a device cuts it further.
XQ1A MIDN INP E1P VSS npn13G2 Nx=1                                                          $ 0.55 mA each, a third of the GHF offset shift of an Nx=2 pair
XQ1B MIDN INP E1P VSS npn13G2 Nx=1
XQ1C MIDN INP E1P VSS npn13G2 Nx=1
XQ1D MIDN INP E1P VSS npn13G2 Nx=1
XQ2A MIDP INN E1N VSS npn13G2 Nx=1
XQ2B MIDP INN E1N VSS npn13G2 Nx=1
XQ2C MIDP INN E1N VSS npn13G2 Nx=1
XQ2D MIDP INN E1N VSS npn13G2 Nx=1
XRL1P VCC MIDN VSS rppd w=4u l=4.21u b=0                                                    $ 290 ohm, 0.65 V drop sets the shelf stage input
XRL1N VCC MIDP VSS rppd w=4u l=4.21u b=0
XMT1P E1P IB VSS VSS sg13_lv_nmos w=44u l=0.4u ng=22 as=8.96p ad=8.36p ps=56.96u pd=52.36u  $ 2.2 mA, Vds 0.55 V at ss_cold
XMT1N E1N IB VSS VSS sg13_lv_nmos w=44u l=0.4u ng=22 as=8.96p ad=8.36p ps=56.96u pd=52.36u

* second pole
XCM1P VSS MIDP VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ 20 fF gate, sets it with RL1 rather than with the load
XCM1N VSS MIDN VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* degeneration, HF gain
XRF1P E1P DEGP VSS rppd w=4u l=1.9u b=0  $ 140 ohm, never bypassed
XRF1N E1N DEGN VSS rppd w=4u l=1.9u b=0

* peaking network at maximum GHF
XRC1 DEGP DEGN VSS rppd w=1u l=7.09u b=0                                                    $ 1900 ohm, about 12 dB below the peak
XMC1P VCC DEGP VCC VCC sg13_hv_pmos w=44u l=1u ng=4 as=11.66p ad=8.36p ps=68.12u pd=45.52u  $ 0.2 pF gate to VCC
XMC1N VCC DEGN VCC VCC sg13_hv_pmos w=44u l=1u ng=4 as=11.66p ad=8.36p ps=68.12u pd=45.52u

* The peaking capacitors are thick-oxide gates, inverted with their channel at VCC.
* Their oxide spread runs against the rppd spread, which keeps the peak near 6 GHz.

* GHF segments, switched in while their bit is low
XRH0P DEGP HF0P VSS rppd w=1u l=9.99u b=0                                                       $ 6000 ohm with the switch
XRH0N DEGN HF0N VSS rppd w=1u l=9.99u b=0
XMH0 HF0P GHF0L HF0N VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ 700 ohm
XRH1P DEGP HF1P VSS rppd w=1u l=4.87u b=0                                                       $ 3000 ohm with the switch
XRH1N DEGN HF1N VSS rppd w=1u l=4.87u b=0
XMH1 HF1P GHF1L HF1N VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    $ 350 ohm
XRH2P DEGP HF2P VSS rppd w=1u l=2.3u b=0                                                        $ 1500 ohm with the switch
XRH2N DEGN HF2N VSS rppd w=1u l=2.3u b=0
XMH2 HF2P GHF2L HF2N VSS sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ 175 ohm
XRH3P DEGP HF3P VSS rppd w=2u l=2.3u b=0                                                        $ 750 ohm with the switch
XRH3N DEGN HF3N VSS rppd w=2u l=2.3u b=0
XMH3 HF3P GHF3L HF3N VSS sg13_hv_nmos w=32u l=0.45u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  $ 88 ohm

* Each switch sits at the midpoint of its segment, which is a virtual ground for the
* differential signal, so its gate and junction capacitance adds no peaking.

*------------------------------------------------------------------------------
* Shelf stage
*------------------------------------------------------------------------------
* main pair, two instances a side for two mismatch draws
XQ3A OUTN MIDP E2P VSS npn13G2 Nx=1                                                         $ 1.4 mA each, four a side left 11.0 to 11.3 dB of boost at ss_hot
XQ3B OUTN MIDP E2P VSS npn13G2 Nx=1
XQ4A OUTP MIDN E2N VSS npn13G2 Nx=1
XQ4B OUTP MIDN E2N VSS npn13G2 Nx=1
XRL2P VCC OUTP VSS rppd w=4u l=1.84u b=0                                                      $ 136 ohm, 0.5 V drop, pole near 20 GHz into dfe_core
XRL2N VCC OUTN VSS rppd w=4u l=1.84u b=0
XRM2  E2P E2N  VSS rppd w=4u l=1.13u b=0                                                      $ 90 ohm, linear to 0.5 V differential
XMT2P E2P IB VSS VSS sg13_lv_nmos w=56u l=0.4u ng=28 as=11.24p ad=10.64p ps=71.24u pd=66.64u  $ 2.8 mA
XMT2N E2N IB VSS VSS sg13_lv_nmos w=56u l=0.4u ng=28 as=11.24p ad=10.64p ps=71.24u pd=66.64u

* low-pass copy of the input, 120 MHz
XRLPP MIDP LPP VSS rppd w=1u l=19.09u b=0  $ 5 kohm
XRLPN MIDN LPN VSS rppd w=1u l=19.09u b=0
XCLP LPP LPN cap_cmim w=9.42u l=9.42u      $ 133 fF

* low-frequency pair, subtracts from the main pair
XQ5A OUTP LPP E3P VSS npn13G2 Nx=1                                                          $ 0.45 mA each, two mismatch draws a side
XQ5B OUTP LPP E3P VSS npn13G2 Nx=1
XQ6A OUTN LPN E3N VSS npn13G2 Nx=1
XQ6B OUTN LPN E3N VSS npn13G2 Nx=1
XMT3P E3P IB VSS VSS sg13_lv_nmos w=18u l=0.4u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u  $ 0.9 mA
XMT3N E3N IB VSS VSS sg13_lv_nmos w=18u l=0.4u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XRA0 E3P E3N VSS rppd w=1u l=3.69u b=0                                                     $ 1020 ohm, 1 dB shelf at GLF 0

* GLF segments, switched in while their bit is high
XRA1P E3P LF0P VSS rppd w=1u l=5.72u b=0                                                            $ 3180 ohm with the switch
XRA1N E3N LF0N VSS rppd w=1u l=5.72u b=0
XMA0 LF0P GLF0H LF0N VSS sg13_hv_nmos w=32u l=0.45u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u      $ wide, Ron is 3% of the segment
XRA2P E3P LF1P VSS rppd w=1u l=2.73u b=0                                                            $ 1590 ohm with the switch
XRA2N E3N LF1N VSS rppd w=1u l=2.73u b=0
XMA1 LF1P GLF1H LF1N VSS sg13_hv_nmos w=64u l=0.45u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XRA3P E3P LF2P VSS rppd w=1u l=1.24u b=0                                                            $ 796 ohm with the switch
XRA3N E3N LF2N VSS rppd w=1u l=1.24u b=0
XMA2 LF2P GLF2H LF2N VSS sg13_hv_nmos w=128u l=0.45u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u

*------------------------------------------------------------------------------
* Code level shifters, 1.2 V to VCC
*------------------------------------------------------------------------------
* The switches sit near 0.8 V, so their gates swing to VCC on thick oxide.
XMIGHF0P GHF0B GHF0  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ code inverter
XMIGHF0N GHF0B GHF0  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLGHF0A GHF0L GHF0  VSS VSS sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ pulls down against the weak loads
XMLGHF0B GHF0H GHF0B VSS VSS sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPGHF0A GHF0L GHF0H VCC VCC sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ cross-coupled loads
XMPGHF0B GHF0H GHF0L VCC VCC sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMIGHF1P GHF1B GHF1  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIGHF1N GHF1B GHF1  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLGHF1A GHF1L GHF1  VSS VSS sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLGHF1B GHF1H GHF1B VSS VSS sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPGHF1A GHF1L GHF1H VCC VCC sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPGHF1B GHF1H GHF1L VCC VCC sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMIGHF2P GHF2B GHF2  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIGHF2N GHF2B GHF2  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLGHF2A GHF2L GHF2  VSS VSS sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLGHF2B GHF2H GHF2B VSS VSS sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPGHF2A GHF2L GHF2H VCC VCC sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPGHF2B GHF2H GHF2L VCC VCC sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMIGHF3P GHF3B GHF3  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIGHF3N GHF3B GHF3  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLGHF3A GHF3L GHF3  VSS VSS sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLGHF3B GHF3H GHF3B VSS VSS sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPGHF3A GHF3L GHF3H VCC VCC sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPGHF3B GHF3H GHF3L VCC VCC sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMIGLF0P GLF0B GLF0  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIGLF0N GLF0B GLF0  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLGLF0A GLF0L GLF0  VSS VSS sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLGLF0B GLF0H GLF0B VSS VSS sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPGLF0A GLF0L GLF0H VCC VCC sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPGLF0B GLF0H GLF0L VCC VCC sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMIGLF1P GLF1B GLF1  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIGLF1N GLF1B GLF1  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLGLF1A GLF1L GLF1  VSS VSS sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLGLF1B GLF1H GLF1B VSS VSS sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPGLF1A GLF1L GLF1H VCC VCC sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPGLF1B GLF1H GLF1L VCC VCC sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMIGLF2P GLF2B GLF2  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIGLF2N GLF2B GLF2  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLGLF2A GLF2L GLF2  VSS VSS sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLGLF2B GLF2H GLF2B VSS VSS sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPGLF2A GLF2L GLF2H VCC VCC sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPGLF2B GLF2H GLF2L VCC VCC sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------
XCWMIDP MIDP VSS cparasitic c=5f
XCWMIDN MIDN VSS cparasitic c=5f
XCWE1P  E1P  VSS cparasitic c=3f
XCWE1N  E1N  VSS cparasitic c=3f
XCWDEGP DEGP VSS cparasitic c=3f
XCWDEGN DEGN VSS cparasitic c=3f
XCWE2P  E2P  VSS cparasitic c=2f
XCWE2N  E2N  VSS cparasitic c=2f
XCWLPP  LPP  VSS cparasitic c=2f
XCWLPN  LPN  VSS cparasitic c=2f
XCWOUTP OUTP VSS cparasitic c=5f
XCWOUTN OUTN VSS cparasitic c=5f

.ends ctle
