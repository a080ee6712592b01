puca bitcell hold margin in sleep bias
* the loop is opened between the two halves of the cell; a positive noise pushes Q = 1 over
vdda vdda 0 {vdd}
vwwl wwl 0 {vneg}
vwbl wbl 0 0
vwblb wblb 0 0
xa qb_in q wbl wwl vdda 0 puca_halfcell
xb q_in qb wblb wwl vdda 0 puca_halfcell
vforce noise trial pwl(0 -1 1e4 -1 1.1e4 0)
vtrial trial 0 dc 0
ea q q_in noise 0 1
eb qb_in qb noise 0 1
.options gmin=1e-18 trtol=1000
.control
* each trial forces a state, then holds the noise and lets the latch settle; a long
* transient stands in for the operating point, because at gmin 1e-18 the DC solution
* of the latch is ill-conditioned and falls to its metastable point
let margin = vector(2)
let polarity = 1
let state = 0
while state < 2
  let force = -polarity
  alter @vforce[pwl] = [ 0 $&force 1e4 $&force 1.1e4 0 ]
  let low = 0
  let high = 1.0
  let step = 0
  while step < 7
    let trial = (low + high) / 2
    alter vtrial dc = polarity * trial
    tran 2000 2.1e4
    let last = length(time) - 1
    let kept = polarity * (v(q)[last] - v(qb)[last])
    set held = 0
    if kept > 0
      set held = 1
    end
    setplot const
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
echo "margin_one = $&margin_one"
echo "margin_zero = $&margin_zero"
echo "noise_margin = $&noise_margin"
.endc
.end
