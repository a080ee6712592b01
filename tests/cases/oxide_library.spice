* cells for the oxide measure's tests: a wordline driver with its NMOS on VNEG, a write driver with a
* nested inverter, and a cell commented out as xschem leaves its top cell
.subckt puca_wldrv VDD VSS VNEG INB WL
XMP1 WL INB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XMN1 WL INB VNEG VNEG sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMN4 WLB WL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15
+ W=0.42
.ends

.subckt inverter A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1
XMN Y A VSS VSS sky130_fd_pr__special_nfet_01v8 L=0.15 W=1
.ends

**.subckt puca_wrdrv VDD VSS D WBL
*+ WBLB
xinv D DB VDD VSS inverter
XMP4 WBL DB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42
XMN4 WBL DB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
xinvb DB WBLB VDD VSS inverter
**.ends
