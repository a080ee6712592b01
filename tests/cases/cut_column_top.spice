* a top of two columns: control, drivers, the array and its wires
.subckt top VDD VDDA VSS VNEG D0 D1 Q0 Q1
xctrl VDD VSS D0 D1 dl0 dl1 wen ctrl
xwldrv VDD VSS VNEG sel wwld0 wldrv
xwrdrv0 VDD VSS dl0 wen wbld0 wblbd0 wrdrv
xsense0 VDD VSS rbls0 vref Q0 sense
xwrdrv1 VDD VSS dl1 wen wbld1 wblbd1 wrdrv
xsense1 VDD VSS rbls1 vref Q1 sense
xarray wwl0 wbl0 wbl1 wblb0 wblb1 rbl0 rbl1 VDDA VSS arr
xwires wwld0 wwl0 wbld0 wbld1 wbl0 wbl1 wblbd0 wblbd1 wblb0 wblb1 rbls0 rbls1 rbl0 rbl1 VSS wires
.ends top
