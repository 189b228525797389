* CDL of ugfab cells, written from the hdl21 netlists
.SUBCKT cfg_latch D DB WE Q QB VGND VNB VPB VPWR
*.PININFO D:I DB:I WE:I Q:O QB:O VGND:B VNB:B VPB:B VPWR:B
xnpd D WE Q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnpdb DB WE QB VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnq Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnqb QB Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xpq Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xpqb QB Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
