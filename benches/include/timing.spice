* access timing shared by every bench
.param tclk = 100n
.param tedge = 100p
.param tsae = 4n
.param twake = 1u
.param code_nom = 15
.param twpulse = 15n
.param twdata = 5n
