* CDL of ugfab cells, written from the hdl21 netlists
.SUBCKT tap VGND VPWR
*.PININFO VGND:B VPWR:B
.ENDS
