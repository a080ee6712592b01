puca critical column read-back under mismatch at the nominal code
.include benches/include/timing.spice

* bench timing
.param tcyc = 25n
.param thigh = 20n
.param tdec = 0.5n
.param trel = 0.5n
.param t0 = 5n
.param tstop = {t0 + 38*tcyc}
.func tw(k) {t0 + k*tcyc + tdec}
.csparam vdd = {vdd}
.csparam tcyc = {tcyc}
.csparam t0 = {t0}
.csparam tsae = {tsae}

* supplies
vdd vdd 0 {vdd}

* sequence, one cycle each
* 0 write all zeros, 1 to 16 read rows 0 to 15, 17 write all ones, 18 to 33 read rows 0 to 15
* 34 write rows 7 and 8 to 0, 35 write row 7 to 1, 36 read row 7 (a 1 over a 0 written in the cycle before)
* 37 read row 8 (a 0 under 15 ones, after a 1 in the row above)

* precharge, strobe, reference enabled from the start
vpre pre_in 0 pulse(0 {vdd} {t0} {tedge} {tedge} {thigh-tedge} {tcyc})
vsae sae_in 0 pulse(0 {vdd} {t0+tsae} {tedge} {tedge} {thigh-tsae-tedge} {tcyc})
vclamp clamp_in 0 0
vstren stren_in 0 {vdd}
xbpre pre_in 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2
xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
xbclamp clamp_in 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2
xbstren stren_in 0 0 vdd vdd stren sky130_fd_sc_hd__buf_2

* nominal code
.param b0 = {floor(code_nom/1) - 2*floor(code_nom/2)}
.param b1 = {floor(code_nom/2) - 2*floor(code_nom/4)}
.param b2 = {floor(code_nom/4) - 2*floor(code_nom/8)}
.param b3 = {floor(code_nom/8) - 2*floor(code_nom/16)}
.param b4 = {floor(code_nom/16) - 2*floor(code_nom/32)}
vcode0 code0_in 0 {b0*vdd}
vcode1 code1_in 0 {b1*vdd}
vcode2 code2_in 0 {b2*vdd}
vcode3 code3_in 0 {b3*vdd}
vcode4 code4_in 0 {b4*vdd}
xbcode0 code0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbcode1 code1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbcode2 code2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbcode3 code3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xbcode4 code4_in 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2

* write wordlines: rows other than 7 and 8, row 7, row 8
vwwl wwl_all 0 pwl(0 {vneg}
+ {tw(0)} {vneg} {tw(0)+tedge} {vdd} {tw(0)+twpulse} {vdd} {tw(0)+twpulse+tedge} {vneg}
+ {tw(17)} {vneg} {tw(17)+tedge} {vdd} {tw(17)+twpulse} {vdd} {tw(17)+twpulse+tedge} {vneg})
vwwl7 wwl7_drive 0 pwl(0 {vneg}
+ {tw(0)} {vneg} {tw(0)+tedge} {vdd} {tw(0)+twpulse} {vdd} {tw(0)+twpulse+tedge} {vneg}
+ {tw(17)} {vneg} {tw(17)+tedge} {vdd} {tw(17)+twpulse} {vdd} {tw(17)+twpulse+tedge} {vneg}
+ {tw(34)} {vneg} {tw(34)+tedge} {vdd} {tw(34)+twpulse} {vdd} {tw(34)+twpulse+tedge} {vneg}
+ {tw(35)} {vneg} {tw(35)+tedge} {vdd} {tw(35)+twpulse} {vdd} {tw(35)+twpulse+tedge} {vneg})
vwwl8 wwl8_drive 0 pwl(0 {vneg}
+ {tw(0)} {vneg} {tw(0)+tedge} {vdd} {tw(0)+twpulse} {vdd} {tw(0)+twpulse+tedge} {vneg}
+ {tw(17)} {vneg} {tw(17)+tedge} {vdd} {tw(17)+twpulse} {vdd} {tw(17)+twpulse+tedge} {vneg}
+ {tw(34)} {vneg} {tw(34)+tedge} {vdd} {tw(34)+twpulse} {vdd} {tw(34)+twpulse+tedge} {vneg})
rwwl0 wwl_all wwl0 300
rwwl1 wwl_all wwl1 300
rwwl2 wwl_all wwl2 300
rwwl3 wwl_all wwl3 300
rwwl4 wwl_all wwl4 300
rwwl5 wwl_all wwl5 300
rwwl6 wwl_all wwl6 300
rwwl7 wwl7_drive wwl7 300
rwwl8 wwl8_drive wwl8 300
rwwl9 wwl_all wwl9 300
rwwl10 wwl_all wwl10 300
rwwl11 wwl_all wwl11 300
rwwl12 wwl_all wwl12 300
rwwl13 wwl_all wwl13 300
rwwl14 wwl_all wwl14 300
rwwl15 wwl_all wwl15 300

* write data, low for twdata after the wordline opens and held trel past its fall
vwbl wbl_in 0 pwl(0 0
+ {tw(17)+twdata} 0 {tw(17)+twdata+tedge} {vdd} {tw(17)+twpulse+trel} {vdd} {tw(17)+twpulse+trel+tedge} 0
+ {tw(35)+twdata} 0 {tw(35)+twdata+tedge} {vdd} {tw(35)+twpulse+trel} {vdd} {tw(35)+twpulse+trel+tedge} 0)
vwblb wblb_in 0 pwl(0 0
+ {tw(0)+twdata} 0 {tw(0)+twdata+tedge} {vdd} {tw(0)+twpulse+trel} {vdd} {tw(0)+twpulse+trel+tedge} 0
+ {tw(34)+twdata} 0 {tw(34)+twdata+tedge} {vdd} {tw(34)+twpulse+trel} {vdd} {tw(34)+twpulse+trel+tedge} 0)
xbwbl wbl_in 0 0 vdd vdd wbl sky130_fd_sc_hd__buf_2
xbwblb wblb_in 0 0 vdd vdd wblb sky130_fd_sc_hd__buf_2

* read wordlines
vrwl0 rwl0_drive 0 pwl(0 {vneg}
+ {tw(1)} {vneg} {tw(1)+tedge} {vdd} {tw(1)+thigh} {vdd} {tw(1)+thigh+tedge} {vneg}
+ {tw(18)} {vneg} {tw(18)+tedge} {vdd} {tw(18)+thigh} {vdd} {tw(18)+thigh+tedge} {vneg})
vrwl1 rwl1_drive 0 pwl(0 {vneg}
+ {tw(2)} {vneg} {tw(2)+tedge} {vdd} {tw(2)+thigh} {vdd} {tw(2)+thigh+tedge} {vneg}
+ {tw(19)} {vneg} {tw(19)+tedge} {vdd} {tw(19)+thigh} {vdd} {tw(19)+thigh+tedge} {vneg})
vrwl2 rwl2_drive 0 pwl(0 {vneg}
+ {tw(3)} {vneg} {tw(3)+tedge} {vdd} {tw(3)+thigh} {vdd} {tw(3)+thigh+tedge} {vneg}
+ {tw(20)} {vneg} {tw(20)+tedge} {vdd} {tw(20)+thigh} {vdd} {tw(20)+thigh+tedge} {vneg})
vrwl3 rwl3_drive 0 pwl(0 {vneg}
+ {tw(4)} {vneg} {tw(4)+tedge} {vdd} {tw(4)+thigh} {vdd} {tw(4)+thigh+tedge} {vneg}
+ {tw(21)} {vneg} {tw(21)+tedge} {vdd} {tw(21)+thigh} {vdd} {tw(21)+thigh+tedge} {vneg})
vrwl4 rwl4_drive 0 pwl(0 {vneg}
+ {tw(5)} {vneg} {tw(5)+tedge} {vdd} {tw(5)+thigh} {vdd} {tw(5)+thigh+tedge} {vneg}
+ {tw(22)} {vneg} {tw(22)+tedge} {vdd} {tw(22)+thigh} {vdd} {tw(22)+thigh+tedge} {vneg})
vrwl5 rwl5_drive 0 pwl(0 {vneg}
+ {tw(6)} {vneg} {tw(6)+tedge} {vdd} {tw(6)+thigh} {vdd} {tw(6)+thigh+tedge} {vneg}
+ {tw(23)} {vneg} {tw(23)+tedge} {vdd} {tw(23)+thigh} {vdd} {tw(23)+thigh+tedge} {vneg})
vrwl6 rwl6_drive 0 pwl(0 {vneg}
+ {tw(7)} {vneg} {tw(7)+tedge} {vdd} {tw(7)+thigh} {vdd} {tw(7)+thigh+tedge} {vneg}
+ {tw(24)} {vneg} {tw(24)+tedge} {vdd} {tw(24)+thigh} {vdd} {tw(24)+thigh+tedge} {vneg})
vrwl7 rwl7_drive 0 pwl(0 {vneg}
+ {tw(8)} {vneg} {tw(8)+tedge} {vdd} {tw(8)+thigh} {vdd} {tw(8)+thigh+tedge} {vneg}
+ {tw(25)} {vneg} {tw(25)+tedge} {vdd} {tw(25)+thigh} {vdd} {tw(25)+thigh+tedge} {vneg}
+ {tw(36)} {vneg} {tw(36)+tedge} {vdd} {tw(36)+thigh} {vdd} {tw(36)+thigh+tedge} {vneg})
vrwl8 rwl8_drive 0 pwl(0 {vneg}
+ {tw(9)} {vneg} {tw(9)+tedge} {vdd} {tw(9)+thigh} {vdd} {tw(9)+thigh+tedge} {vneg}
+ {tw(26)} {vneg} {tw(26)+tedge} {vdd} {tw(26)+thigh} {vdd} {tw(26)+thigh+tedge} {vneg}
+ {tw(37)} {vneg} {tw(37)+tedge} {vdd} {tw(37)+thigh} {vdd} {tw(37)+thigh+tedge} {vneg})
vrwl9 rwl9_drive 0 pwl(0 {vneg}
+ {tw(10)} {vneg} {tw(10)+tedge} {vdd} {tw(10)+thigh} {vdd} {tw(10)+thigh+tedge} {vneg}
+ {tw(27)} {vneg} {tw(27)+tedge} {vdd} {tw(27)+thigh} {vdd} {tw(27)+thigh+tedge} {vneg})
vrwl10 rwl10_drive 0 pwl(0 {vneg}
+ {tw(11)} {vneg} {tw(11)+tedge} {vdd} {tw(11)+thigh} {vdd} {tw(11)+thigh+tedge} {vneg}
+ {tw(28)} {vneg} {tw(28)+tedge} {vdd} {tw(28)+thigh} {vdd} {tw(28)+thigh+tedge} {vneg})
vrwl11 rwl11_drive 0 pwl(0 {vneg}
+ {tw(12)} {vneg} {tw(12)+tedge} {vdd} {tw(12)+thigh} {vdd} {tw(12)+thigh+tedge} {vneg}
+ {tw(29)} {vneg} {tw(29)+tedge} {vdd} {tw(29)+thigh} {vdd} {tw(29)+thigh+tedge} {vneg})
vrwl12 rwl12_drive 0 pwl(0 {vneg}
+ {tw(13)} {vneg} {tw(13)+tedge} {vdd} {tw(13)+thigh} {vdd} {tw(13)+thigh+tedge} {vneg}
+ {tw(30)} {vneg} {tw(30)+tedge} {vdd} {tw(30)+thigh} {vdd} {tw(30)+thigh+tedge} {vneg})
vrwl13 rwl13_drive 0 pwl(0 {vneg}
+ {tw(14)} {vneg} {tw(14)+tedge} {vdd} {tw(14)+thigh} {vdd} {tw(14)+thigh+tedge} {vneg}
+ {tw(31)} {vneg} {tw(31)+tedge} {vdd} {tw(31)+thigh} {vdd} {tw(31)+thigh+tedge} {vneg})
vrwl14 rwl14_drive 0 pwl(0 {vneg}
+ {tw(15)} {vneg} {tw(15)+tedge} {vdd} {tw(15)+thigh} {vdd} {tw(15)+thigh+tedge} {vneg}
+ {tw(32)} {vneg} {tw(32)+tedge} {vdd} {tw(32)+thigh} {vdd} {tw(32)+thigh+tedge} {vneg})
vrwl15 rwl15_drive 0 pwl(0 {vneg}
+ {tw(16)} {vneg} {tw(16)+tedge} {vdd} {tw(16)+thigh} {vdd} {tw(16)+thigh+tedge} {vneg}
+ {tw(33)} {vneg} {tw(33)+tedge} {vdd} {tw(33)+thigh} {vdd} {tw(33)+thigh+tedge} {vneg})
rrwl0 rwl0_drive rwl0 300
rrwl1 rwl1_drive rwl1 300
rrwl2 rwl2_drive rwl2 300
rrwl3 rwl3_drive rwl3 300
rrwl4 rwl4_drive rwl4 300
rrwl5 rwl5_drive rwl5 300
rrwl6 rwl6_drive rwl6 300
rrwl7 rwl7_drive rwl7 300
rrwl8 rwl8_drive rwl8 300
rrwl9 rwl9_drive rwl9 300
rrwl10 rwl10_drive rwl10 300
rrwl11 rwl11_drive rwl11 300
rrwl12 rwl12_drive rwl12 300
rrwl13 rwl13_drive rwl13 300
rrwl14 rwl14_drive rwl14 300
rrwl15 rwl15_drive rwl15 300

* column
xc0 wwl0 rwl0 wbl wblb rbl vdd 0 puca_bitcell
xc1 wwl1 rwl1 wbl wblb rbl vdd 0 puca_bitcell
xc2 wwl2 rwl2 wbl wblb rbl vdd 0 puca_bitcell
xc3 wwl3 rwl3 wbl wblb rbl vdd 0 puca_bitcell
xc4 wwl4 rwl4 wbl wblb rbl vdd 0 puca_bitcell
xc5 wwl5 rwl5 wbl wblb rbl vdd 0 puca_bitcell
xc6 wwl6 rwl6 wbl wblb rbl vdd 0 puca_bitcell
xc7 wwl7 rwl7 wbl wblb rbl vdd 0 puca_bitcell
xc8 wwl8 rwl8 wbl wblb rbl vdd 0 puca_bitcell
xc9 wwl9 rwl9 wbl wblb rbl vdd 0 puca_bitcell
xc10 wwl10 rwl10 wbl wblb rbl vdd 0 puca_bitcell
xc11 wwl11 rwl11 wbl wblb rbl vdd 0 puca_bitcell
xc12 wwl12 rwl12 wbl wblb rbl vdd 0 puca_bitcell
xc13 wwl13 rwl13 wbl wblb rbl vdd 0 puca_bitcell
xc14 wwl14 rwl14 wbl wblb rbl vdd 0 puca_bitcell
xc15 wwl15 rwl15 wbl wblb rbl vdd 0 puca_bitcell
* rbl wire, an estimate for 16 rows of metal 2
crbl rbl 0 20f

* read path
xsense vdd 0 rbl vref sae pre_b clamp q puca_sense
xref vdd 0 stren code0 code1 code2 code3 code4 vref puca_ref
xbq q 0 0 vdd vdd q_load sky130_fd_sc_hd__buf_1

* every cell starts at 1, so the first write flips it
.nodeset v(xsense.qs)=0 v(xsense.qr)={vdd}
+ v(xc0.q)={vdd} v(xc0.qb)=0
+ v(xc1.q)={vdd} v(xc1.qb)=0
+ v(xc2.q)={vdd} v(xc2.qb)=0
+ v(xc3.q)={vdd} v(xc3.qb)=0
+ v(xc4.q)={vdd} v(xc4.qb)=0
+ v(xc5.q)={vdd} v(xc5.qb)=0
+ v(xc6.q)={vdd} v(xc6.qb)=0
+ v(xc7.q)={vdd} v(xc7.qb)=0
+ v(xc8.q)={vdd} v(xc8.qb)=0
+ v(xc9.q)={vdd} v(xc9.qb)=0
+ v(xc10.q)={vdd} v(xc10.qb)=0
+ v(xc11.q)={vdd} v(xc11.qb)=0
+ v(xc12.q)={vdd} v(xc12.qb)=0
+ v(xc13.q)={vdd} v(xc13.qb)=0
+ v(xc14.q)={vdd} v(xc14.qb)=0
+ v(xc15.q)={vdd} v(xc15.qb)=0
.tran 1n {tstop}
.save v(q) v(rbl) v(vref)

.control
run
let half = vdd / 2

* reads: cycle and expected bit
compose cycles values 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 36 37
compose expected values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0

* Q at the end of each read cycle, RBL and VREF at the strobe
* a read whose measure fails keeps -99 and counts as an error
let errors = 0
let margin = vdd
let i = 0
while i < length(cycles)
  let ts = t0 + (cycles[i] + 1) * tcyc - 1n
  let q_end = -99
  meas tran q_end find v(q) at=$&ts
  if q_end < -1
    let errors = errors + 1
  else
    let errors = errors + abs(expected[i] - (q_end gt half))
  end
  let ts = t0 + cycles[i] * tcyc + tsae
  meas tran rbl_strobe find v(rbl) at=$&ts
  meas tran vref_strobe find v(vref) at=$&ts
  let side = (vref_strobe - rbl_strobe) * (2 * expected[i] - 1)
  if side < margin
    let margin = side
  end
  let i = i + 1
end

let margin_mv = margin * 1000
echo "errors = $&errors"
echo "margin = $&margin_mv"
.endc
.end
