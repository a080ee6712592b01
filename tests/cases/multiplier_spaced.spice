* expect 2: xcell, 5: XREF
xcell wwl rwl wbl wblb rbl vdd 0
+ puca_bitcell M = 2
xfine wwl rwl wbl wblb rbl vdd 0 puca_bitcell
XREF vdd 0 stren c0 c1 c2 c3 c4 vref PUCA_REF params: m={count}
