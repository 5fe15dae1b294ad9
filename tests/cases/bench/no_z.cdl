* dor4_1 with its output port named X
.SUBCKT frond_keeper__dor4_1 CLK A0 A1 A2 A3 X VPWR VGND VPB VNB
XMP DYN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMK DYN X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1
XMN0 DYN A0 FOOT VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN1 DYN A1 FOOT VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN2 DYN A2 FOOT VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN3 DYN A3 FOOT VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMF FOOT CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XMZP X DYN VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMZN X DYN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS frond_keeper__dor4_1
