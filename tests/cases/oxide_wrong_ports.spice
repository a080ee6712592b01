oxide measure test: an instance with a node too few
xdrv vdd 0 vneg inb puca_wldrv
.end
