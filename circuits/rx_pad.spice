*==============================================================================
* rx_pad.spice    receiver pad, ESD diodes and pad metal
*==============================================================================
.subckt rx_pad PAD VCC VSS
XDP      VCC    PAD    VSS    diodevdd_2kv                   $ 23 fF at VTERM
XDN      VCC    PAD    VSS    diodevss_2kv                   $ 23 fF at VTERM
XCM      PAD    VSS    cparasitic c=154f                     $ pad metal, 200 fF in all at VTERM
.ends rx_pad
