*==============================================================================
* bias.spice    100 uA copies of IREF for every block
*==============================================================================
.subckt bias IREF IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IB9 IB10 IB11 IB12 IB13 IB14 IB15 IB16 IB17 IB18
+ VCC VSS

*------------------------------------------------------------------------------
* Reference
*------------------------------------------------------------------------------
XMN0     IREF   IREF   VSS    VSS    sg13_hv_nmos  w=240u l=4u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u           $ input diode, 0.8 V at 100 uA
XMN1     PG     IREF   VSS    VSS    sg13_hv_nmos  w=240u l=4u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u           $ mirror reference
XMN2     PC     IREF   VSS    VSS    sg13_hv_nmos  w=240u l=4u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u           $ cascode bias
XMPB     PC     PC     VCC    VCC    sg13_hv_pmos  w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u            $ a fifth of the mirror, sets 2 Vov
XMP0     PM     PG     VCC    VCC    sg13_hv_pmos  w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u            $ L = 2u, 0.3% copy matching
XMC0     PG     PC     PM     VCC    sg13_hv_pmos  w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

*------------------------------------------------------------------------------
* Cascoded copies into the blocks' IB pins (0.4 to 1.0 V)
*------------------------------------------------------------------------------
XMP1     PM0    PG     VCC    VCC    sg13_hv_pmos  w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMC1     IB0    PC     PM0    VCC    sg13_hv_pmos  w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP2     PM1    PG     VCC    VCC    sg13_hv_pmos  w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMC2     IB1    PC     PM1    VCC    sg13_hv_pmos  w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP3     PM2    PG     VCC    VCC    sg13_hv_pmos  w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMC3     IB2    PC     PM2    VCC    sg13_hv_pmos  w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP4     PM3    PG     VCC    VCC    sg13_hv_pmos  w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMC4     IB3    PC     PM3    VCC    sg13_hv_pmos  w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP5     PM4    PG     VCC    VCC    sg13_hv_pmos  w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMC5     IB4    PC     PM4    VCC    sg13_hv_pmos  w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP6     PM5    PG     VCC    VCC    sg13_hv_pmos  w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMC6     IB5    PC     PM5    VCC    sg13_hv_pmos  w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP7     PM6    PG     VCC    VCC    sg13_hv_pmos  w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMC7     IB6    PC     PM6    VCC    sg13_hv_pmos  w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP8     PM7    PG     VCC    VCC    sg13_hv_pmos  w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMC8     IB7    PC     PM7    VCC    sg13_hv_pmos  w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP9     PM8    PG     VCC    VCC    sg13_hv_pmos  w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMC9     IB8    PC     PM8    VCC    sg13_hv_pmos  w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP10    PM9    PG     VCC    VCC    sg13_hv_pmos  w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMC10    IB9    PC     PM9    VCC    sg13_hv_pmos  w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP11    PM10   PG     VCC    VCC    sg13_hv_pmos  w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMC11    IB10   PC     PM10   VCC    sg13_hv_pmos  w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP12    PM11   PG     VCC    VCC    sg13_hv_pmos  w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMC12    IB11   PC     PM11   VCC    sg13_hv_pmos  w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP13    PM12   PG     VCC    VCC    sg13_hv_pmos  w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMC13    IB12   PC     PM12   VCC    sg13_hv_pmos  w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP14    PM13   PG     VCC    VCC    sg13_hv_pmos  w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMC14    IB13   PC     PM13   VCC    sg13_hv_pmos  w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP15    PM14   PG     VCC    VCC    sg13_hv_pmos  w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMC15    IB14   PC     PM14   VCC    sg13_hv_pmos  w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP16    PM15   PG     VCC    VCC    sg13_hv_pmos  w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMC16    IB15   PC     PM15   VCC    sg13_hv_pmos  w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP17    PM16   PG     VCC    VCC    sg13_hv_pmos  w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMC17    IB16   PC     PM16   VCC    sg13_hv_pmos  w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP18    PM17   PG     VCC    VCC    sg13_hv_pmos  w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMC18    IB17   PC     PM17   VCC    sg13_hv_pmos  w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP19    PM18   PG     VCC    VCC    sg13_hv_pmos  w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMC19    IB18   PC     PM18   VCC    sg13_hv_pmos  w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

.ends bias
