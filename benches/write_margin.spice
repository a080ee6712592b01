puca bitcell write margin, one wordline pulse of the shortest width
.include benches/include/timing.spice
.param wl_level = {vdd}
vdda vdda 0 {vdd}
vneg vneg 0 {vneg}
vrwl rwl 0 {vneg}
vrbl rbl 0 0
vzero zero 0 0

* cells written through one wordline pulse at wl_level
rwwl wwl_src wwl 100
vwwl wwl_src 0 pwl(0 {vneg} 10n {vneg} {10n+tedge} {wl_level} {10n+twpulse} {wl_level} {10n+twpulse+tedge} {vneg})
* both bitlines stay at VSS for twdata after the wordline opens, which drains X2 of both halves
vdata data 0 pwl(0 0 {10n+twdata} 0 {10n+twdata+tedge} {vdd} {15n+twpulse} {vdd} {15n+twpulse+tedge} 0)
xone wwl rwl data zero rbl vdda 0 puca_bitcell
xzero wwl rwl zero data rbl vdda 0 puca_bitcell

* cells that hold each state, for the settled levels
xholdone vneg rwl zero zero rbl vdda 0 puca_bitcell
xholdzero vneg rwl zero zero rbl vdda 0 puca_bitcell

.ic v(xone.q)=0 v(xone.qb)={vdd} v(xzero.q)={vdd} v(xzero.qb)=0
.ic v(xholdone.q)={vdd} v(xholdone.qb)=0 v(xholdzero.q)=0 v(xholdzero.qb)={vdd}
.options gmin=1e-18
.control
* bisect the wordline level for the lowest one that writes both directions; after the pulse
* the transient runs on until the cells settle, and a write counts only if the written cell
* ends within half of the settled difference that a cell holding that state keeps; steps of at
* most 1 s: a written 1 leaves a pulse near the flip level at about a third of VDD, and the cell
* pulls it up over about 1 ms; with steps of up to 100 s the solver jumped over that pull-up and
* lost cells that had been written

* a short run for the supply and rail levels
tran 1n 2n
let supply_now = v(vdda)[0]
let rail_now = v(vneg)[0]
set supply_value = $&supply_now
set rail_value = $&rail_now
setplot const
destroy all
let supply = $supply_value
let low = $rail_value
let high = supply
let step = 0
while step < 9
  let trial = (low + high) / 2
  alterparam wl_level = $&trial
  reset
  tran 1n 1e4 0 1
  let last = length(time) - 1
  let written_one = v(xone.q)[last] - v(xone.qb)[last]
  let written_zero = v(xzero.qb)[last] - v(xzero.q)[last]
  let held_one = v(xholdone.q)[last] - v(xholdone.qb)[last]
  let held_zero = v(xholdzero.qb)[last] - v(xholdzero.q)[last]
  set flipped = 0
  if written_one > 0.5 * held_one
    if written_zero > 0.5 * held_zero
      set flipped = 1
    end
  end
  setplot const
  if $flipped > 0
    let high = trial
  else
    let low = trial
  end
  destroy all
  let step = step + 1
end
let margin = 1000 * (supply - high)
let flip_level = high
echo "margin = $&margin"
echo "flip_level = $&flip_level"
.endc
.end
