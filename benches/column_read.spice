puca critical column read: reference settling, wake, bounding data cases and a checkerboard
.include benches/include/timing.spice

* bench timing
* a fast clock with the macro's write pulse
.param tcyc = 20n
.param thalf = {tcyc/2}
* wordline delay behind the clock, standing in for the decoder and driver
.param tdec = 0.5n
* write bitlines released behind the wordline fall
.param trel = 0.5n
.param tstep = 5n
.param tsettle = 3u
.param tsleep = {tstep + tsettle}
.param twake0 = {tsleep + 1u}
.param t0 = {twake0 + twake}
.param tstop = {t0 + 24*tcyc}
.func tw(k) {t0 + k*tcyc + tdec}
.func tb(k) {t0 + k*tcyc}
.csparam vdd = {vdd}
.csparam tcyc = {tcyc}
.csparam t0 = {t0}
.csparam tsae = {tsae}
.csparam tstep = {tstep}
.csparam tsleep = {tsleep}
.csparam twake0 = {twake0}

* supplies
vdd vdd 0 {vdd}
vstring vdd vdd_ref 0
vneg vneg 0 {vneg}

* sequence
* t < tsleep: reference alone, full-range code step from 31 to 0 at tstep, column clamped
* tsleep to twake0: sleep, code set to nominal. twake0: wake with the nominal code, first access twake later
* cycles from t0: 0 write all ones, 1 write rows 7 and 8 to 0, 2 read row 8, 3 write row 7 to 1,
* 4 read row 7 (a 1 written over a 0 in the cycle before), 5 read row 8 (a 0 under 15 ones, after a 1 in the row above),
* 6 write all zeros, 7 write odd rows to 1, 8 to 23 read rows 1 to 15 and 0
* SAE strobes in every cycle, so each write cycle leaves Q at 0

* sleep, precharge and strobe
vclamp clamp_in 0 pwl(0 {vdd} {twake0} {vdd} {twake0+tedge} 0)
vstren stren_in 0 pwl(0 {vdd} {tsleep} {vdd} {tsleep+tedge} 0 {twake0} 0 {twake0+tedge} {vdd})
vclk clk_in 0 pulse(0 {vdd} {t0} {tedge} {tedge} {thalf-tedge} {tcyc})
* pre_b is high while clamped, then follows the clock
vpre_hold pre_in clk_in pwl(0 {vdd} {twake0} {vdd} {twake0+tedge} 0)
vsae sae_in 0 pulse(0 {vdd} {t0+tsae} {tedge} {tedge} {thalf-tsae-tedge} {tcyc})
xbclamp clamp_in 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2
xbstren stren_in 0 0 vdd vdd stren sky130_fd_sc_hd__buf_2
xbpre pre_in 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2
xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

* code: 31 until tstep, 0 until sleep, then the nominal code
.param b0 = {code_nom - 2*floor(code_nom/2)}
.param b1 = {floor(code_nom/2) - 2*floor(code_nom/4)}
.param b2 = {floor(code_nom/4) - 2*floor(code_nom/8)}
.param b3 = {floor(code_nom/8) - 2*floor(code_nom/16)}
.param b4 = {floor(code_nom/16) - 2*floor(code_nom/32)}
vcode0 code0_in 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0 {tsleep+100n} 0 {tsleep+100n+tedge} {b0*vdd})
vcode1 code1_in 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0 {tsleep+100n} 0 {tsleep+100n+tedge} {b1*vdd})
vcode2 code2_in 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0 {tsleep+100n} 0 {tsleep+100n+tedge} {b2*vdd})
vcode3 code3_in 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0 {tsleep+100n} 0 {tsleep+100n+tedge} {b3*vdd})
vcode4 code4_in 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0 {tsleep+100n} 0 {tsleep+100n+tedge} {b4*vdd})
xbcode0 code0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbcode1 code1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbcode2 code2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbcode3 code3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xbcode4 code4_in 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2

* write wordlines: even rows, odd rows, row 7, row 8
vwwle wwle 0 pwl(0 {vneg}
+ {tw(0)} {vneg} {tw(0)+tedge} {vdd} {tw(0)+twpulse} {vdd} {tw(0)+twpulse+tedge} {vneg}
+ {tw(6)} {vneg} {tw(6)+tedge} {vdd} {tw(6)+twpulse} {vdd} {tw(6)+twpulse+tedge} {vneg})
vwwlo wwlo 0 pwl(0 {vneg}
+ {tw(0)} {vneg} {tw(0)+tedge} {vdd} {tw(0)+twpulse} {vdd} {tw(0)+twpulse+tedge} {vneg}
+ {tw(6)} {vneg} {tw(6)+tedge} {vdd} {tw(6)+twpulse} {vdd} {tw(6)+twpulse+tedge} {vneg}
+ {tw(7)} {vneg} {tw(7)+tedge} {vdd} {tw(7)+twpulse} {vdd} {tw(7)+twpulse+tedge} {vneg})
vwwl7 wwl7s 0 pwl(0 {vneg}
+ {tw(0)} {vneg} {tw(0)+tedge} {vdd} {tw(0)+twpulse} {vdd} {tw(0)+twpulse+tedge} {vneg}
+ {tw(1)} {vneg} {tw(1)+tedge} {vdd} {tw(1)+twpulse} {vdd} {tw(1)+twpulse+tedge} {vneg}
+ {tw(3)} {vneg} {tw(3)+tedge} {vdd} {tw(3)+twpulse} {vdd} {tw(3)+twpulse+tedge} {vneg}
+ {tw(6)} {vneg} {tw(6)+tedge} {vdd} {tw(6)+twpulse} {vdd} {tw(6)+twpulse+tedge} {vneg}
+ {tw(7)} {vneg} {tw(7)+tedge} {vdd} {tw(7)+twpulse} {vdd} {tw(7)+twpulse+tedge} {vneg})
vwwl8 wwl8s 0 pwl(0 {vneg}
+ {tw(0)} {vneg} {tw(0)+tedge} {vdd} {tw(0)+twpulse} {vdd} {tw(0)+twpulse+tedge} {vneg}
+ {tw(1)} {vneg} {tw(1)+tedge} {vdd} {tw(1)+twpulse} {vdd} {tw(1)+twpulse+tedge} {vneg}
+ {tw(6)} {vneg} {tw(6)+tedge} {vdd} {tw(6)+twpulse} {vdd} {tw(6)+twpulse+tedge} {vneg})
rwwl0 wwle wwl0 300
rwwl1 wwlo wwl1 300
rwwl2 wwle wwl2 300
rwwl3 wwlo wwl3 300
rwwl4 wwle wwl4 300
rwwl5 wwlo wwl5 300
rwwl6 wwle wwl6 300
rwwl7 wwl7s wwl7 300
rwwl8 wwl8s wwl8 300
rwwl9 wwlo wwl9 300
rwwl10 wwle wwl10 300
rwwl11 wwlo wwl11 300
rwwl12 wwle wwl12 300
rwwl13 wwlo wwl13 300
rwwl14 wwle wwl14 300
rwwl15 wwlo wwl15 300

* write data, at VSS outside write cycles
vwbl wbl_in 0 pwl(0 0
+ {tb(0)} 0 {tb(0)+tedge} {vdd} {tw(0)+twpulse+trel} {vdd} {tw(0)+twpulse+trel+tedge} 0
+ {tb(3)} 0 {tb(3)+tedge} {vdd} {tw(3)+twpulse+trel} {vdd} {tw(3)+twpulse+trel+tedge} 0
+ {tb(7)} 0 {tb(7)+tedge} {vdd} {tw(7)+twpulse+trel} {vdd} {tw(7)+twpulse+trel+tedge} 0)
vwblb wblb_in 0 pwl(0 0
+ {tb(1)} 0 {tb(1)+tedge} {vdd} {tw(1)+twpulse+trel} {vdd} {tw(1)+twpulse+trel+tedge} 0
+ {tb(6)} 0 {tb(6)+tedge} {vdd} {tw(6)+twpulse+trel} {vdd} {tw(6)+twpulse+trel+tedge} 0)
xbwbl wbl_in 0 0 vdd vdd wbl sky130_fd_sc_hd__buf_2
xbwblb wblb_in 0 0 vdd vdd wblb sky130_fd_sc_hd__buf_2

* read wordline selects, active low, row r read in cycle 7 + r, row 0 in cycle 23
vrwl0 rwl0s 0 pulse({vdd} 0 {tw(23)} {tedge} {tedge} {thalf-tedge} 1)
vrwl1 rwl1s 0 pulse({vdd} 0 {tw(8)} {tedge} {tedge} {thalf-tedge} 1)
vrwl2 rwl2s 0 pulse({vdd} 0 {tw(9)} {tedge} {tedge} {thalf-tedge} 1)
vrwl3 rwl3s 0 pulse({vdd} 0 {tw(10)} {tedge} {tedge} {thalf-tedge} 1)
vrwl4 rwl4s 0 pulse({vdd} 0 {tw(11)} {tedge} {tedge} {thalf-tedge} 1)
vrwl5 rwl5s 0 pulse({vdd} 0 {tw(12)} {tedge} {tedge} {thalf-tedge} 1)
vrwl6 rwl6s 0 pulse({vdd} 0 {tw(13)} {tedge} {tedge} {thalf-tedge} 1)
vrwl7 rwl7s 0 pwl(0 {vdd}
+ {tw(4)} {vdd} {tw(4)+tedge} 0 {tw(4)+thalf} 0 {tw(4)+thalf+tedge} {vdd}
+ {tw(14)} {vdd} {tw(14)+tedge} 0 {tw(14)+thalf} 0 {tw(14)+thalf+tedge} {vdd})
vrwl8 rwl8s 0 pwl(0 {vdd}
+ {tw(2)} {vdd} {tw(2)+tedge} 0 {tw(2)+thalf} 0 {tw(2)+thalf+tedge} {vdd}
+ {tw(5)} {vdd} {tw(5)+tedge} 0 {tw(5)+thalf} 0 {tw(5)+thalf+tedge} {vdd}
+ {tw(15)} {vdd} {tw(15)+tedge} 0 {tw(15)+thalf} 0 {tw(15)+thalf+tedge} {vdd})
vrwl9 rwl9s 0 pulse({vdd} 0 {tw(16)} {tedge} {tedge} {thalf-tedge} 1)
vrwl10 rwl10s 0 pulse({vdd} 0 {tw(17)} {tedge} {tedge} {thalf-tedge} 1)
vrwl11 rwl11s 0 pulse({vdd} 0 {tw(18)} {tedge} {tedge} {thalf-tedge} 1)
vrwl12 rwl12s 0 pulse({vdd} 0 {tw(19)} {tedge} {tedge} {thalf-tedge} 1)
vrwl13 rwl13s 0 pulse({vdd} 0 {tw(20)} {tedge} {tedge} {thalf-tedge} 1)
vrwl14 rwl14s 0 pulse({vdd} 0 {tw(21)} {tedge} {tedge} {thalf-tedge} 1)
vrwl15 rwl15s 0 pulse({vdd} 0 {tw(22)} {tedge} {tedge} {thalf-tedge} 1)

* wordline drivers of the macro, each row loaded with its wire (the extracted 35.6 fF of a drawn row
* and 3 fF of metal to the driver) and the read-port gates of the 15 other columns
xbrwl0 rwl0s 0 0 vdd vdd rwl0b sky130_fd_sc_hd__buf_2
xdrv0 vdd 0 vneg rwl0b rwl0 puca_wldrv
crwl0 rwl0 0 39f
xgate0 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
xbrwl1 rwl1s 0 0 vdd vdd rwl1b sky130_fd_sc_hd__buf_2
xdrv1 vdd 0 vneg rwl1b rwl1 puca_wldrv
crwl1 rwl1 0 39f
xgate1 0 rwl1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
xbrwl2 rwl2s 0 0 vdd vdd rwl2b sky130_fd_sc_hd__buf_2
xdrv2 vdd 0 vneg rwl2b rwl2 puca_wldrv
crwl2 rwl2 0 39f
xgate2 0 rwl2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
xbrwl3 rwl3s 0 0 vdd vdd rwl3b sky130_fd_sc_hd__buf_2
xdrv3 vdd 0 vneg rwl3b rwl3 puca_wldrv
crwl3 rwl3 0 39f
xgate3 0 rwl3 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
xbrwl4 rwl4s 0 0 vdd vdd rwl4b sky130_fd_sc_hd__buf_2
xdrv4 vdd 0 vneg rwl4b rwl4 puca_wldrv
crwl4 rwl4 0 39f
xgate4 0 rwl4 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
xbrwl5 rwl5s 0 0 vdd vdd rwl5b sky130_fd_sc_hd__buf_2
xdrv5 vdd 0 vneg rwl5b rwl5 puca_wldrv
crwl5 rwl5 0 39f
xgate5 0 rwl5 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
xbrwl6 rwl6s 0 0 vdd vdd rwl6b sky130_fd_sc_hd__buf_2
xdrv6 vdd 0 vneg rwl6b rwl6 puca_wldrv
crwl6 rwl6 0 39f
xgate6 0 rwl6 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
xbrwl7 rwl7s 0 0 vdd vdd rwl7b sky130_fd_sc_hd__buf_2
xdrv7 vdd 0 vneg rwl7b rwl7 puca_wldrv
crwl7 rwl7 0 39f
xgate7 0 rwl7 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
xbrwl8 rwl8s 0 0 vdd vdd rwl8b sky130_fd_sc_hd__buf_2
xdrv8 vdd 0 vneg rwl8b rwl8 puca_wldrv
crwl8 rwl8 0 39f
xgate8 0 rwl8 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
xbrwl9 rwl9s 0 0 vdd vdd rwl9b sky130_fd_sc_hd__buf_2
xdrv9 vdd 0 vneg rwl9b rwl9 puca_wldrv
crwl9 rwl9 0 39f
xgate9 0 rwl9 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
xbrwl10 rwl10s 0 0 vdd vdd rwl10b sky130_fd_sc_hd__buf_2
xdrv10 vdd 0 vneg rwl10b rwl10 puca_wldrv
crwl10 rwl10 0 39f
xgate10 0 rwl10 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
xbrwl11 rwl11s 0 0 vdd vdd rwl11b sky130_fd_sc_hd__buf_2
xdrv11 vdd 0 vneg rwl11b rwl11 puca_wldrv
crwl11 rwl11 0 39f
xgate11 0 rwl11 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
xbrwl12 rwl12s 0 0 vdd vdd rwl12b sky130_fd_sc_hd__buf_2
xdrv12 vdd 0 vneg rwl12b rwl12 puca_wldrv
crwl12 rwl12 0 39f
xgate12 0 rwl12 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
xbrwl13 rwl13s 0 0 vdd vdd rwl13b sky130_fd_sc_hd__buf_2
xdrv13 vdd 0 vneg rwl13b rwl13 puca_wldrv
crwl13 rwl13 0 39f
xgate13 0 rwl13 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
xbrwl14 rwl14s 0 0 vdd vdd rwl14b sky130_fd_sc_hd__buf_2
xdrv14 vdd 0 vneg rwl14b rwl14 puca_wldrv
crwl14 rwl14 0 39f
xgate14 0 rwl14 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
xbrwl15 rwl15s 0 0 vdd vdd rwl15b sky130_fd_sc_hd__buf_2
xdrv15 vdd 0 vneg rwl15b rwl15 puca_wldrv
crwl15 rwl15 0 39f
xgate15 0 rwl15 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0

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
* rbl wire: the extracted 31.3 fF of the drawn column and 3 fF of metal to the sense amplifier
crbl rbl 0 34f

* read path
xsense vdd 0 rbl vref sae pre_b clamp q puca_sense
xref vdd_ref 0 stren code0 code1 code2 code3 code4 vref puca_ref
xbq q 0 0 vdd vdd q_load sky130_fd_sc_hd__buf_1

* the 15 other latches of the macro on vref, strobed with this one, their bitlines precharged
xload1 vdd 0 rbl_other vref sae pre_b clamp q_other1 puca_sense
xload2 vdd 0 rbl_other vref sae pre_b clamp q_other2 puca_sense
xload3 vdd 0 rbl_other vref sae pre_b clamp q_other3 puca_sense
xload4 vdd 0 rbl_other vref sae pre_b clamp q_other4 puca_sense
xload5 vdd 0 rbl_other vref sae pre_b clamp q_other5 puca_sense
xload6 vdd 0 rbl_other vref sae pre_b clamp q_other6 puca_sense
xload7 vdd 0 rbl_other vref sae pre_b clamp q_other7 puca_sense
xload8 vdd 0 rbl_other vref sae pre_b clamp q_other8 puca_sense
xload9 vdd 0 rbl_other vref sae pre_b clamp q_other9 puca_sense
xload10 vdd 0 rbl_other vref sae pre_b clamp q_other10 puca_sense
xload11 vdd 0 rbl_other vref sae pre_b clamp q_other11 puca_sense
xload12 vdd 0 rbl_other vref sae pre_b clamp q_other12 puca_sense
xload13 vdd 0 rbl_other vref sae pre_b clamp q_other13 puca_sense
xload14 vdd 0 rbl_other vref sae pre_b clamp q_other14 puca_sense
xload15 vdd 0 rbl_other vref sae pre_b clamp q_other15 puca_sense
crbl_other rbl_other 0 750f

.nodeset v(xsense.qs)=0 v(xsense.qr)={vdd}
.tran 5n {tstop}
.save v(rbl) v(vref) v(q) v(sae) v(rwl7) v(rwl8) v(xc7.q) v(xc8.q) i(vstring)

.control
run
let half = vdd / 2
let lsb = vdd / 80

* reference: top of range, then the full-range step into code 0
meas tran vref_top find v(vref) at=$&tstep
let tlate = tsleep - 1n
meas tran vref_bottom find v(vref) at=$&tlate
let level = vref_bottom + lsb / 2
meas tran t_settle when v(vref)=$&level fall=1
let code_settle = (t_settle - tstep) * 1e9
let level = vref_bottom + (vref_top - vref_bottom) / exp(1)
meas tran t_tau when v(vref)=$&level fall=1
let vref_tau = (t_tau - tstep) * 1e9
meas tran i_string avg i(vstring) from=$&tstep to=$&tlate

* wake at the nominal code
let tfirst = t0 - 1n
meas tran vref_nominal find v(vref) at=$&tfirst
meas tran vref_sleep find v(vref) at=$&twake0
let level = vref_nominal + (vref_sleep - vref_nominal) / exp(1)
meas tran t_wake when v(vref)=$&level fall=1 from=$&twake0
let wake_tau = (t_wake - twake0) * 1e9

* bounding cases: fresh 1 in cycle 4, 0 under ones in cycle 5
let ts = t0 + 4 * tcyc + tsae + 50p
meas tran rbl_one find v(rbl) at=$&ts
meas tran vref_one find v(vref) at=$&ts
let ts = t0 + 4 * tcyc
meas tran q_fresh find v(xc7.q) at=$&ts
meas tran t_rwl when v(rwl7)=$&half rise=1 from=$&ts
meas tran t_q when v(q)=$&half rise=1 from=$&ts
let access_time = (t_q - t_rwl) * 1e9
let ts = t0 + 5 * tcyc + tsae + 50p
meas tran rbl_zero find v(rbl) at=$&ts
meas tran vref_zero find v(vref) at=$&ts

* errors, sampling Q at the end of each read cycle
compose cycles values 2 4 5 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
compose expected values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let errors = 0
let i = 0
while i < length(cycles)
  let ts = t0 + (cycles[i] + 1) * tcyc - 1n
  meas tran qs find v(q) at=$&ts
  let errors = errors + abs(expected[i] - (qs gt half))
  let i = i + 1
end

let string_current = i_string * 1e6
echo "errors = $&errors"
echo "rbl_one = $&rbl_one"
echo "rbl_zero = $&rbl_zero"
echo "vref = $&vref_zero"
echo "q_fresh = $&q_fresh"
echo "access_time = $&access_time"
echo "vref_top = $&vref_top"
echo "vref_bottom = $&vref_bottom"
echo "vref_tau = $&vref_tau"
echo "code_settle = $&code_settle"
echo "wake_tau = $&wake_tau"
echo "string_current = $&string_current"
.endc
.end
