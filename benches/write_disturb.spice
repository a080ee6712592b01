puca bitcell write disturb, a stored 0 under a write bitline held at VDD
vdda vdda 0 {vdd}
vwwl wwl 0 {vneg}
vrwl rwl 0 {vneg}
vrbl rbl 0 0
* Q holds the 0, its bitline sits at VDD for as long as the transient runs
vwbl wbl 0 {vdd}
vwblb wblb 0 0
xcell wwl rwl wbl wblb rbl vdda 0 puca_bitcell
xhold wwl rwl wblb wblb rbl vdda 0 puca_bitcell
.ic v(xcell.q)=0 v(xcell.qb)={vdd} v(xhold.q)=0 v(xhold.qb)={vdd}
.options gmin=1e-18 trtol=1000
.control
* a long transient stands in for the DC state, as in the stored-level bench
tran 10 1e4
let last = length(time) - 1
let q_ratio = v(xcell.q)[last] / v(vdda)[last]
let q_lift_mv = 1000 * (v(xcell.q)[last] - v(xhold.q)[last])
let flipped = 0
if v(xcell.q)[last] > v(xcell.qb)[last]
  let flipped = 1
end
echo "q_ratio = $&q_ratio"
echo "q_lift_mv = $&q_lift_mv"
echo "flipped = $&flipped"
.endc
.end
