puca bitcell stored levels in sleep bias
.include benches/include/timing.spice
vdda vdda 0 {vdd}
vrwl rwl 0 {vneg}
vrbl rbl 0 0
vzero zero 0 0

* one write of each state, then sleep bias to 1e4 s; the last wordline corner puts a time point at 5e3 s
rwwl wwl_src wwl 100
vwwl wwl_src 0 pwl(0 {vneg} 10n {vneg} {10n+tedge} {vdd} {10n+twpulse} {vdd} {10n+twpulse+tedge} {vneg} 5e3 {vneg})
vdata data 0 pwl(0 0 {10n+twdata} 0 {10n+twdata+tedge} {vdd} {15n+twpulse} {vdd} {15n+twpulse+tedge} 0)
xone wwl rwl data zero rbl vdda 0 puca_bitcell
xzero wwl rwl zero data rbl vdda 0 puca_bitcell
.ic v(xone.q)=0 v(xone.qb)={vdd} v(xzero.q)={vdd} v(xzero.qb)=0
.options gmin=1e-18 method=gear
.control
* a long transient stands in for the operating point: at gmin 1e-18 the DC
* solution of the latch is ill-conditioned and falls to its metastable point
* steps of at most 1 s: longer ones drift by hundreds of mV over the second half and
* raise the least step past what the wordline edge needs
let gmin_run = 0
while gmin_run < 2
  tran 1n 1e4 0 1
  let last = length(time) - 1
  let mid = vecmax((time eq 5e3) * vector(length(time)))
  let supply = v(vdda)[last]
  let levels = vector(4)
  let levels[0] = v(xone.q)[last]
  let levels[1] = v(xzero.qb)[last]
  let levels[2] = v(xone.qb)[last]
  let levels[3] = v(xzero.q)[last]
  let halfway = vector(4)
  let halfway[0] = v(xone.q)[mid]
  let halfway[1] = v(xzero.qb)[mid]
  let halfway[2] = v(xone.qb)[mid]
  let halfway[3] = v(xzero.q)[mid]

  * drift over the second half, and excursions outside the rails over the same half
  let written = time ge 5e3
  let excursion = vector(8)
  let excursion[0] = vecmax(written * (v(xone.q) - v(vdda)))
  let excursion[1] = vecmax(written * (v(xone.qb) - v(vdda)))
  let excursion[2] = vecmax(written * (v(xzero.q) - v(vdda)))
  let excursion[3] = vecmax(written * (v(xzero.qb) - v(vdda)))
  let excursion[4] = -vecmin(written * v(xone.q))
  let excursion[5] = -vecmin(written * v(xone.qb))
  let excursion[6] = -vecmin(written * v(xzero.q))
  let excursion[7] = -vecmin(written * v(xzero.qb))
  let drift = 1000 * vecmax(abs(levels - halfway))
  let outside = 1000 * vecmax(excursion)
  let settle = drift
  if outside > settle
    let settle = outside
  end
  if time[mid] < 5e3
    let settle = 1e6
  end

  let lost = 0
  if levels[0] <= levels[2]
    let lost = lost + 1
  end
  if levels[1] <= levels[3]
    let lost = lost + 1
  end
  let one = levels[0]
  if levels[1] < one
    let one = levels[1]
  end
  let zero = levels[2]
  if levels[3] > zero
    let zero = levels[3]
  end
  let current = -0.5e12 * i(vdda)[last]
  set run_one = $&one
  set run_zero = $&zero
  set run_supply = $&supply
  set run_settle = $&settle
  set run_drift = $&drift
  set run_outside = $&outside
  set run_lost = $&lost
  set run_current = $&current
  set run_levels = ( $&levels )
  setplot const
  let levels = vector(4)
  let levels[0] = $run_levels[1]
  let levels[1] = $run_levels[2]
  let levels[2] = $run_levels[3]
  let levels[3] = $run_levels[4]
  if gmin_run eq 0
    let q_ratio = $run_one / $run_supply
    let qb_ratio = $run_zero / $run_supply
    let settle_mv = $run_settle
    let drift_mv = $run_drift
    let outside_mv = $run_outside
    let lost = $run_lost
    let cell_current_pa = $run_current
    let first = levels
  else
    let gmin_shift_mv = 1000 * vecmax(abs(levels - first))
  end
  destroy all
  option gmin=1e-19
  let gmin_run = gmin_run + 1
end
echo "q_ratio = $&q_ratio"
echo "qb_ratio = $&qb_ratio"
echo "settle_mv = $&settle_mv"
echo "drift_mv = $&drift_mv"
echo "outside_mv = $&outside_mv"
echo "lost = $&lost"
echo "cell_current_pa = $&cell_current_pa"
echo "gmin_shift_mv = $&gmin_shift_mv"
.endc
.end
