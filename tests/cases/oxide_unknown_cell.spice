oxide measure test: an instance of a cell that no netlist holds
xdrv vdd 0 vneg inb wl puca_missing
.end
