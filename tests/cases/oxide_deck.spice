oxide measure test: two drivers and a fixture
vdd vdd 0 1.8
xdrv vdd 0 vneg inb wl puca_wldrv
xwrite vdd 0 d wbl wblb puca_wrdrv
xload 0 wl 0 0 sky130_fd_pr__nfet_01v8 l=1 w=13.44
xcap vneg 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
cwire wl 0 30f
.ic v(wl)=0
.control
tran 1p 1n
.endc
.end
