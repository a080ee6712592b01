* access timing shared by every bench
.param tclk = 100n
.param tedge = 100p
.param tsae = 5n
.param twake = 1u
.param code_nom = 20
.param twpulse = 15n
.param twdata = 5n
* least time from the rising edge of a write to SLEEP rising
.param tsleep_write = 20n
* least time from a change of CODE to the next access, several times the slowest full-range settling
* of VREF (code_settle of column_read)
.param tcode = 2u
