puca bitcell hold margin in sleep bias
* the loop is opened between the two halves of the cell; a positive noise pushes Q = 1 over
vdda vdda 0 {vdd}
vwwl wwl 0 {vneg}
vwbl wbl 0 0
vwblb wblb 0 0
xa qb_in q wbl wwl vdda 0 puca_halfcell
xb q_in qb wblb wwl vdda 0 puca_halfcell

* forced state until 1e4 s, released over 1000 s, judged at 1.6e4 s and 2.1e4 s
vforce noise trial pwl(0 -1 1e4 -1 1.1e4 0 1.6e4 0 2.1e4 0)
vtrial trial 0 dc 0
ea q q_in noise 0 1
eb qb_in qb noise 0 1
.options gmin=1e-18 trtol=1000 method=gear
.control
* a long transient stands in for the operating point, because at gmin 1e-18 the DC
* solution of the latch is ill-conditioned and falls to its metastable point
* the release takes 1000 s: a faster one leaves the two states with different margins
let margin = vector(2)
let unsettled = 0
let polarity = 1
let state = 0
while state < 2
  let force = -polarity
  alter @vforce[pwl] = [ 0 $&force 1e4 $&force 1.1e4 0 1.6e4 0 2.1e4 0 ]
  let low = 0
  let high = 1.0
  let step = 0
  while step < 7
    let trial = (low + high) / 2
    alter vtrial dc = polarity * trial
    tran 2000 2.1e4
    let last = length(time) - 1
    let supply = v(vdda)[last]
    let released = time ge 1.1e4
    let q_top = vecmax(released * v(q))
    let qb_top = vecmax(released * v(qb))
    let q_bottom = vecmin(released * v(q))
    let qb_bottom = vecmin(released * v(qb))
    let mid = vecmax((time eq 1.6e4) * vector(length(time)))
    let kept = polarity * (v(q)[last] - v(qb)[last])
    let kept_mid = polarity * (v(q)[mid] - v(qb)[mid])

    * sign change between half of the settling time and its end, or a node off the rails
    let settled = 1
    if time[mid] < 1.6e4
      let settled = 0
    end
    if kept * kept_mid <= 0
      let settled = 0
    end
    if q_top > supply + 0.005
      let settled = 0
    end
    if qb_top > supply + 0.005
      let settled = 0
    end
    if q_bottom < -0.005
      let settled = 0
    end
    if qb_bottom < -0.005
      let settled = 0
    end
    * a trial that has not settled counts as a flip, so the margin is one the cell really holds
    set held = 0
    if kept > 0
      if settled > 0
        set held = 1
      end
    end
    set settled_flag = $&settled
    setplot const
    if $settled_flag < 1
      let unsettled = unsettled + 1
    end
    if $held > 0
      let low = trial
    else
      let high = trial
    end
    destroy all
    let step = step + 1
  end
  let margin[state] = 1000 * low
  let polarity = -1
  let state = state + 1
end
let margin_one = margin[0]
let margin_zero = margin[1]
let noise_margin = vecmin(margin)
let unsettled_trials = unsettled
echo "margin_one = $&margin_one"
echo "margin_zero = $&margin_zero"
echo "noise_margin = $&noise_margin"
echo "unsettled_trials = $&unsettled_trials"
.endc
.end
