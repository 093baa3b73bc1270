*==============================================================================
* lane.spice    Lair-rx receiver lane, pad to 64-bit word
*==============================================================================
.subckt lane PADP PADN CKINP CKINN IREF RREF
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 GHF0 GHF1 GHF2 GHF3 GLF0 GLF1 GLF2
+ H10 H11 H12 H13 H14 H15 DLEV0 DLEV1 DLEV2 DLEV3 DLEV4 DLEV5
+ OFSE0 OFSE1 OFSE2 OFSE3 OFSE4 OFSE5 OFSE6
+ OFSO0 OFSO1 OFSO2 OFSO3 OFSO4 OFSO5 OFSO6
+ OFSR0 OFSR1 OFSR2 OFSR3 OFSR4 OFSR5 OFSR6
+ TRIMEN CMPCLK CMP
+ DATA0  DATA1  DATA2  DATA3  DATA4  DATA5  DATA6  DATA7
+ DATA8  DATA9  DATA10 DATA11 DATA12 DATA13 DATA14 DATA15
+ DATA16 DATA17 DATA18 DATA19 DATA20 DATA21 DATA22 DATA23
+ DATA24 DATA25 DATA26 DATA27 DATA28 DATA29 DATA30 DATA31
+ DATA32 DATA33 DATA34 DATA35 DATA36 DATA37 DATA38 DATA39
+ DATA40 DATA41 DATA42 DATA43 DATA44 DATA45 DATA46 DATA47
+ DATA48 DATA49 DATA50 DATA51 DATA52 DATA53 DATA54 DATA55
+ DATA56 DATA57 DATA58 DATA59 DATA60 DATA61 DATA62 DATA63
+ ERR0 ERR1 ERR2 ERR3 ERR4 ERR5 ERR6 ERR7 PH0 VCC VDD VSS

*------------------------------------------------------------------------------
* Bias
*------------------------------------------------------------------------------
XBIAS   IREF IBTERM IBCTLE IBDFE IBCLK IBDIV1 IBDIV2 IBDMXE IBDMXO IBDMXR
+       IBL0 IBL1 IBL2 IBL3 IBL4 IBL5 IBL6 IBL7 IBLE IBLCK VCC VSS  bias

*------------------------------------------------------------------------------
* Pads and termination
*------------------------------------------------------------------------------
XPADP   PADP VCC VSS  rx_pad
XPADN   PADN VCC VSS  rx_pad
XTERM   PADP PADN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMEN IBTERM RREF
+       CMPCLK CMP VCC VDD VSS  term
XWPADP  PADP VSS  cparasitic c=15f        $ pad to term and CTLE, 60 um
XWPADN  PADN VSS  cparasitic c=15f

*------------------------------------------------------------------------------
* CTLE
*------------------------------------------------------------------------------
XCTLE   PADP PADN CTLEP CTLEN GHF0 GHF1 GHF2 GHF3 GLF0 GLF1 GLF2 IBCTLE
+       VCC VDD VSS  ctle
XWCTP   CTLEP VSS  cparasitic c=10f       $ CTLE to both summers, 40 um
XWCTN   CTLEN VSS  cparasitic c=10f

*------------------------------------------------------------------------------
* DFE core
*------------------------------------------------------------------------------
XDFE    CTLEP CTLEN CK8P CK8N H10 H11 H12 H13 H14 H15
+       DLEV0 DLEV1 DLEV2 DLEV3 DLEV4 DLEV5
+       OFSE0 OFSE1 OFSE2 OFSE3 OFSE4 OFSE5 OFSE6
+       OFSO0 OFSO1 OFSO2 OFSO3 OFSO4 OFSO5 OFSO6
+       OFSR0 OFSR1 OFSR2 OFSR3 OFSR4 OFSR5 OFSR6
+       DEP DEN DOP DON EP EN IBDFE VCC VDD VSS  dfe_core
XWDEP   DEP VSS  cparasitic c=15f         $ flop to demux, 60 um
XWDEN   DEN VSS  cparasitic c=15f
XWDOP   DOP VSS  cparasitic c=15f
XWDON   DON VSS  cparasitic c=15f
XWEP    EP  VSS  cparasitic c=15f
XWEN    EN  VSS  cparasitic c=15f

*------------------------------------------------------------------------------
* Clock buffer and dividers
*------------------------------------------------------------------------------
XCLK    CKINP CKINN CK8P CK8N CKDP CKDN IBCLK VCC VSS  clkbuf
XWCK8P  CK8P VSS  cparasitic c=30f        $ spine across the DFE core
XWCK8N  CK8N VSS  cparasitic c=30f
XWCKDP  CKDP VSS  cparasitic c=10f
XWCKDN  CKDN VSS  cparasitic c=10f

XDIV1   CKDP CKDN CK4EP CK4EN CK4OP CK4ON IBDIV1 VCC VSS  cml_div2
XDIV2   CK4EP CK4EN CK2P CK2N IBDIV2 VCC VSS  cml_div2_single
XWCK4EP CK4EP VSS  cparasitic c=30f       $ even and error demux, second divider
XWCK4EN CK4EN VSS  cparasitic c=30f
XWCK4OP CK4OP VSS  cparasitic c=15f
XWCK4ON CK4ON VSS  cparasitic c=15f
XWCK2P  CK2P  VSS  cparasitic c=40f       $ three demuxes and the clock shifter
XWCK2N  CK2N  VSS  cparasitic c=40f

*------------------------------------------------------------------------------
* Demux, even and odd, and the error line's retiming chain
*------------------------------------------------------------------------------
XDMXE   DEP DEN CK4EP CK4EN CK2P CK2N QE0P QE0N QE1P QE1N QE2P QE2N QE3P QE3N
+       IBDMXE VCC VSS  demux_1to4
XDMXO   DOP DON CK4OP CK4ON CK2P CK2N QO0P QO0N QO1P QO1N QO2P QO2N QO3P QO3N
+       IBDMXO VCC VSS  demux_1to4
XDMXR   EP EN CK4EP CK4EN CK2P CK2N QRP QRN IBDMXR VCC VSS  demux_err

*------------------------------------------------------------------------------
* Level shifters, line l = 2m + h
*------------------------------------------------------------------------------
XL0     QE0P QE0N LINE0  IBL0  VCC VDD VSS  cml2cmos
XL1     QO0P QO0N LINE1  IBL1  VCC VDD VSS  cml2cmos
XL2     QE1P QE1N LINE2  IBL2  VCC VDD VSS  cml2cmos
XL3     QO1P QO1N LINE3  IBL3  VCC VDD VSS  cml2cmos
XL4     QE2P QE2N LINE4  IBL4  VCC VDD VSS  cml2cmos
XL5     QO2P QO2N LINE5  IBL5  VCC VDD VSS  cml2cmos
XL6     QE3P QE3N LINE6  IBL6  VCC VDD VSS  cml2cmos
XL7     QO3P QO3N LINE7  IBL7  VCC VDD VSS  cml2cmos
XLE     QRP  QRN  LINEE  IBLE  VCC VDD VSS  cml2cmos
XLCK    CK2P CK2N CK2C   IBLCK VCC VDD VSS  cml2cmos

XWL0    LINE0 VSS  cparasitic c=20f       $ shifter to capture row, 80 um
XWL1    LINE1 VSS  cparasitic c=20f
XWL2    LINE2 VSS  cparasitic c=20f
XWL3    LINE3 VSS  cparasitic c=20f
XWL4    LINE4 VSS  cparasitic c=20f
XWL5    LINE5 VSS  cparasitic c=20f
XWL6    LINE6 VSS  cparasitic c=20f
XWL7    LINE7 VSS  cparasitic c=20f
XWLE    LINEE VSS  cparasitic c=20f
XWCK2C  CK2C  VSS  cparasitic c=10f

*------------------------------------------------------------------------------
* Phase divider and PH tree
*------------------------------------------------------------------------------
XPH     CK2C PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 VDD VSS  phase_div8
XWPH0   PH0 VSS  cparasitic c=150f        $ along nine capture rows, 600 um
XWPH1   PH1 VSS  cparasitic c=150f
XWPH2   PH2 VSS  cparasitic c=150f
XWPH3   PH3 VSS  cparasitic c=150f
XWPH4   PH4 VSS  cparasitic c=150f
XWPH5   PH5 VSS  cparasitic c=150f
XWPH6   PH6 VSS  cparasitic c=150f
XWPH7   PH7 VSS  cparasitic c=150f

*------------------------------------------------------------------------------
* Capture, flop p of line l drives DATA[8p + l]
*------------------------------------------------------------------------------
XCAP0   LINE0 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+       DATA0 DATA8  DATA16 DATA24 DATA32 DATA40 DATA48 DATA56  VDD VSS  capture8
XCAP1   LINE1 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+       DATA1 DATA9  DATA17 DATA25 DATA33 DATA41 DATA49 DATA57  VDD VSS  capture8
XCAP2   LINE2 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+       DATA2 DATA10 DATA18 DATA26 DATA34 DATA42 DATA50 DATA58  VDD VSS  capture8
XCAP3   LINE3 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+       DATA3 DATA11 DATA19 DATA27 DATA35 DATA43 DATA51 DATA59  VDD VSS  capture8
XCAP4   LINE4 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+       DATA4 DATA12 DATA20 DATA28 DATA36 DATA44 DATA52 DATA60  VDD VSS  capture8
XCAP5   LINE5 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+       DATA5 DATA13 DATA21 DATA29 DATA37 DATA45 DATA53 DATA61  VDD VSS  capture8
XCAP6   LINE6 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+       DATA6 DATA14 DATA22 DATA30 DATA38 DATA46 DATA54 DATA62  VDD VSS  capture8
XCAP7   LINE7 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+       DATA7 DATA15 DATA23 DATA31 DATA39 DATA47 DATA55 DATA63  VDD VSS  capture8
XCAPE   LINEE PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+       ERR0 ERR1 ERR2 ERR3 ERR4 ERR5 ERR6 ERR7  VDD VSS  capture8
.ends lane
