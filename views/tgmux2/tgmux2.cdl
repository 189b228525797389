* CDL of ugfab cells, written from the hdl21 netlists
.SUBCKT tgmux2 D0 D1 S SB Z VGND VNB VPB VPWR
*.PININFO D0:I D1:I S:I SB:I Z:O VGND:B VNB:B VPB:B VPWR:B
xn0 D0 SB Z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xn1 D1 S Z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp0 D0 S Z VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xp1 D1 SB Z VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
