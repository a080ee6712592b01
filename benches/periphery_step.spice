puca periphery: the oxide measure with every time step halved
.include benches/include/timing.spice
.include benches/include/periphery_circuit.spice
.include build/oxide/periphery.spice

* the second transient halves the largest step, and divides trtol by 8: under second-order Gear the
* step that the truncation error allows over the edges goes as the cube root of trtol, so it halves too
.control
tran 10p 325n 0 2n
.endc
.include build/oxide/periphery.control
.control
option trtol=0.125
tran 5p 325n 0 1n
.endc
.include build/oxide/periphery.control
.end
