* a stand-in cell of known capacitance and clock energy, with dor4_1's ports
.SUBCKT frond_keeper__dor4_1 CLK A0 A1 A2 A3 Z VPWR VGND VPB VNB
CA0 A0 VGND 2f
CCLK CLK VGND 3f
SCHARGE VPWR N CLK VGND switch
SEMPTY N VGND VPWR CLK switch
CN N VGND 10f
CDYN DYN VGND 1f
RDYN DYN VPWR 1k
RZ Z VGND 1k
XMK VPWR VPWR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1
.model switch sw vt=0.9 vh=0 ron=100 roff=1e12
.ENDS
