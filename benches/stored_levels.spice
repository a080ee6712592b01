puca bitcell stored levels in sleep bias
.include benches/include/timing.spice
vdda vdda 0 {vdd}
vrwl rwl 0 {vneg}
vrbl rbl 0 0
vzero zero 0 0

* one write of a 1, then sleep bias for as long as the transient runs
rwwl wwl_src wwl 100
vwwl wwl_src 0 pwl(0 {vneg} 10n {vneg} {10n+tedge} {vdd} {10n+twpulse} {vdd} {10n+twpulse+tedge} {vneg})
vdata data 0 pwl(0 0 {10n+twdata} 0 {10n+twdata+tedge} {vdd} {15n+twpulse} {vdd} {15n+twpulse+tedge} 0)
xcell wwl rwl data zero rbl vdda 0 puca_bitcell
.options gmin=1e-18
.control
* a long transient stands in for the operating point: at gmin 1e-18 the DC
* solution of the latch is ill-conditioned and falls to its metastable point
tran 1n 1e4 0 100
let last = length(time) - 1
let q_ratio = v(xcell.q)[last] / v(vdda)[last]
let qb_ratio = v(xcell.qb)[last] / v(vdda)[last]
let cell_current_pa = -1e12 * i(vdda)[last]
echo "q_ratio = $&q_ratio"
echo "qb_ratio = $&qb_ratio"
echo "cell_current_pa = $&cell_current_pa"
set first_level = $&q_ratio

* same figure at gmin 1e-19
option gmin=1e-19
tran 1n 1e4 0 100
let last = length(time) - 1
let q_ratio_gmin19 = v(xcell.q)[last] / v(vdda)[last]
let gmin_shift_mv = 1000 * abs(q_ratio_gmin19 - $first_level) * v(vdda)[last]
echo "q_ratio_gmin19 = $&q_ratio_gmin19"
echo "gmin_shift_mv = $&gmin_shift_mv"
.endc
.end
