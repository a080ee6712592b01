puca read access of the far column
.include benches/include/timing.spice
.include spice/puca_wires.spice

* bench timing, one macro clock per cycle
.param tcyc = {tclk}
.param thigh = {tclk/2}
.param tdec = 0.5n
.param trel = 0.5n
.param t0 = 5n
.param tstrobe = {tsae}
.param tstop = {t0 + 5*tcyc}
.func tw(k) {t0 + k*tcyc + tdec}
.csparam vdd = {vdd}
.csparam tcyc = {tcyc}
.csparam t0 = {t0}
.csparam tsae = {tsae}

* supplies
vdd vdd 0 {vdd}
vneg vneg 0 {vneg}

* sequence, one cycle each
* 0 write all ones, 1 write rows 7 and 8 to 0, 2 write row 7 to 1
* 3 read row 7 (a 1 written over a 0 in the cycle before)
* 4 read row 8 (a 0 under 15 ones, right after a 1 in the row above)

* precharge, strobe, reference enabled from the start
vpre pre_in 0 pulse(0 {vdd} {t0} {tedge} {tedge} {thigh-tedge} {tcyc})
vsae sae_in 0 pulse(0 {vdd} {t0+tstrobe} {tedge} {tedge} {thigh-tstrobe-tedge} {tcyc})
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

* write wordlines at the driver end: rows other than 7 and 8, row 7, row 8
vwwl wwl_all 0 pwl(0 {vneg}
+ {tw(0)} {vneg} {tw(0)+tedge} {vdd} {tw(0)+twpulse} {vdd} {tw(0)+twpulse+tedge} {vneg})
vwwl7 wwl7_drive 0 pwl(0 {vneg}
+ {tw(0)} {vneg} {tw(0)+tedge} {vdd} {tw(0)+twpulse} {vdd} {tw(0)+twpulse+tedge} {vneg}
+ {tw(1)} {vneg} {tw(1)+tedge} {vdd} {tw(1)+twpulse} {vdd} {tw(1)+twpulse+tedge} {vneg}
+ {tw(2)} {vneg} {tw(2)+tedge} {vdd} {tw(2)+twpulse} {vdd} {tw(2)+twpulse+tedge} {vneg})
vwwl8 wwl8_drive 0 pwl(0 {vneg}
+ {tw(0)} {vneg} {tw(0)+tedge} {vdd} {tw(0)+twpulse} {vdd} {tw(0)+twpulse+tedge} {vneg}
+ {tw(1)} {vneg} {tw(1)+tedge} {vdd} {tw(1)+twpulse} {vdd} {tw(1)+twpulse+tedge} {vneg})
rwwl0 wwl_all wwld0 300
rwwl1 wwl_all wwld1 300
rwwl2 wwl_all wwld2 300
rwwl3 wwl_all wwld3 300
rwwl4 wwl_all wwld4 300
rwwl5 wwl_all wwld5 300
rwwl6 wwl_all wwld6 300
rwwl7 wwl7_drive wwld7 300
rwwl8 wwl8_drive wwld8 300
rwwl9 wwl_all wwld9 300
rwwl10 wwl_all wwld10 300
rwwl11 wwl_all wwld11 300
rwwl12 wwl_all wwld12 300
rwwl13 wwl_all wwld13 300
rwwl14 wwl_all wwld14 300
rwwl15 wwl_all wwld15 300

* read wordlines through the macro's wordline driver from active-low selects, idle rows deselected
vrsel7 rsel7_in 0 pwl(0 {vdd}
+ {tw(3)} {vdd} {tw(3)+tedge} 0 {tw(3)+thigh} 0 {tw(3)+thigh+tedge} {vdd})
vrsel8 rsel8_in 0 pwl(0 {vdd}
+ {tw(4)} {vdd} {tw(4)+tedge} 0 {tw(4)+thigh} 0 {tw(4)+thigh+tedge} {vdd})
xbrsel7 rsel7_in 0 0 vdd vdd rsb7 sky130_fd_sc_hd__buf_2
xbrsel8 rsel8_in 0 0 vdd vdd rsb8 sky130_fd_sc_hd__buf_2
xrwldrv0 vdd 0 vneg vdd rwld0 puca_wldrv
xrwldrv1 vdd 0 vneg vdd rwld1 puca_wldrv
xrwldrv2 vdd 0 vneg vdd rwld2 puca_wldrv
xrwldrv3 vdd 0 vneg vdd rwld3 puca_wldrv
xrwldrv4 vdd 0 vneg vdd rwld4 puca_wldrv
xrwldrv5 vdd 0 vneg vdd rwld5 puca_wldrv
xrwldrv6 vdd 0 vneg vdd rwld6 puca_wldrv
xrwldrv7 vdd 0 vneg rsb7 rwld7 puca_wldrv
xrwldrv8 vdd 0 vneg rsb8 rwld8 puca_wldrv
xrwldrv9 vdd 0 vneg vdd rwld9 puca_wldrv
xrwldrv10 vdd 0 vneg vdd rwld10 puca_wldrv
xrwldrv11 vdd 0 vneg vdd rwld11 puca_wldrv
xrwldrv12 vdd 0 vneg vdd rwld12 puca_wldrv
xrwldrv13 vdd 0 vneg vdd rwld13 puca_wldrv
xrwldrv14 vdd 0 vneg vdd rwld14 puca_wldrv
xrwldrv15 vdd 0 vneg vdd rwld15 puca_wldrv

* write data on every column, low for twdata after the wordline opens and held trel past its fall
vwbl wbl_in 0 pwl(0 0
+ {tw(0)+twdata} 0 {tw(0)+twdata+tedge} {vdd} {tw(0)+twpulse+trel} {vdd} {tw(0)+twpulse+trel+tedge} 0
+ {tw(2)+twdata} 0 {tw(2)+twdata+tedge} {vdd} {tw(2)+twpulse+trel} {vdd} {tw(2)+twpulse+trel+tedge} 0)
vwblb wblb_in 0 pwl(0 0
+ {tw(1)+twdata} 0 {tw(1)+twdata+tedge} {vdd} {tw(1)+twpulse+trel} {vdd} {tw(1)+twpulse+trel+tedge} 0)
xbwbl0 wbl_in 0 0 vdd vdd wbld0 sky130_fd_sc_hd__buf_2
xbwblb0 wblb_in 0 0 vdd vdd wblbd0 sky130_fd_sc_hd__buf_2
xbwbl1 wbl_in 0 0 vdd vdd wbld1 sky130_fd_sc_hd__buf_2
xbwblb1 wblb_in 0 0 vdd vdd wblbd1 sky130_fd_sc_hd__buf_2
xbwbl2 wbl_in 0 0 vdd vdd wbld2 sky130_fd_sc_hd__buf_2
xbwblb2 wblb_in 0 0 vdd vdd wblbd2 sky130_fd_sc_hd__buf_2
xbwbl3 wbl_in 0 0 vdd vdd wbld3 sky130_fd_sc_hd__buf_2
xbwblb3 wblb_in 0 0 vdd vdd wblbd3 sky130_fd_sc_hd__buf_2
xbwbl4 wbl_in 0 0 vdd vdd wbld4 sky130_fd_sc_hd__buf_2
xbwblb4 wblb_in 0 0 vdd vdd wblbd4 sky130_fd_sc_hd__buf_2
xbwbl5 wbl_in 0 0 vdd vdd wbld5 sky130_fd_sc_hd__buf_2
xbwblb5 wblb_in 0 0 vdd vdd wblbd5 sky130_fd_sc_hd__buf_2
xbwbl6 wbl_in 0 0 vdd vdd wbld6 sky130_fd_sc_hd__buf_2
xbwblb6 wblb_in 0 0 vdd vdd wblbd6 sky130_fd_sc_hd__buf_2
xbwbl7 wbl_in 0 0 vdd vdd wbld7 sky130_fd_sc_hd__buf_2
xbwblb7 wblb_in 0 0 vdd vdd wblbd7 sky130_fd_sc_hd__buf_2
xbwbl8 wbl_in 0 0 vdd vdd wbld8 sky130_fd_sc_hd__buf_2
xbwblb8 wblb_in 0 0 vdd vdd wblbd8 sky130_fd_sc_hd__buf_2
xbwbl9 wbl_in 0 0 vdd vdd wbld9 sky130_fd_sc_hd__buf_2
xbwblb9 wblb_in 0 0 vdd vdd wblbd9 sky130_fd_sc_hd__buf_2
xbwbl10 wbl_in 0 0 vdd vdd wbld10 sky130_fd_sc_hd__buf_2
xbwblb10 wblb_in 0 0 vdd vdd wblbd10 sky130_fd_sc_hd__buf_2
xbwbl11 wbl_in 0 0 vdd vdd wbld11 sky130_fd_sc_hd__buf_2
xbwblb11 wblb_in 0 0 vdd vdd wblbd11 sky130_fd_sc_hd__buf_2
xbwbl12 wbl_in 0 0 vdd vdd wbld12 sky130_fd_sc_hd__buf_2
xbwblb12 wblb_in 0 0 vdd vdd wblbd12 sky130_fd_sc_hd__buf_2
xbwbl13 wbl_in 0 0 vdd vdd wbld13 sky130_fd_sc_hd__buf_2
xbwblb13 wblb_in 0 0 vdd vdd wblbd13 sky130_fd_sc_hd__buf_2
xbwbl14 wbl_in 0 0 vdd vdd wbld14 sky130_fd_sc_hd__buf_2
xbwblb14 wblb_in 0 0 vdd vdd wblbd14 sky130_fd_sc_hd__buf_2
xbwbl15 wbl_in 0 0 vdd vdd wbld15 sky130_fd_sc_hd__buf_2
xbwblb15 wblb_in 0 0 vdd vdd wblbd15 sky130_fd_sc_hd__buf_2

* array and wire loads
xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 vdd 0 puca_array
xwires wwld0 wwld1 wwld2 wwld3 wwld4 wwld5 wwld6 wwld7 wwld8 wwld9 wwld10 wwld11 wwld12 wwld13 wwld14 wwld15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwld0 rwld1 rwld2 rwld3 rwld4 rwld5 rwld6 rwld7 rwld8 rwld9 rwld10 rwld11 rwld12 rwld13 rwld14 rwld15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wbld0 wbld1 wbld2 wbld3 wbld4 wbld5 wbld6 wbld7 wbld8 wbld9 wbld10 wbld11 wbld12 wbld13 wbld14 wbld15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblbd0 wblbd1 wblbd2 wblbd3 wblbd4 wblbd5 wblbd6 wblbd7 wblbd8 wblbd9 wblbd10 wblbd11 wblbd12 wblbd13 wblbd14 wblbd15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbls0 rbls1 rbls2 rbls3 rbls4 rbls5 rbls6 rbls7 rbls8 rbls9 rbls10 rbls11 rbls12 rbls13 rbls14 rbls15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 0 puca_wires

* read periphery of the far column
xsense vdd 0 rbls15 vref sae pre_b clamp q puca_sense
xref vdd 0 stren code0 code1 code2 code3 code4 vref puca_ref
xbq q 0 0 vdd vdd q_load sky130_fd_sc_hd__buf_1

* the other columns get only a copy of the sense amplifier's precharge device
xpre0 rbls0 pre_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre1 rbls1 pre_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre2 rbls2 pre_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre3 rbls3 pre_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre4 rbls4 pre_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre5 rbls5 pre_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre6 rbls6 pre_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre7 rbls7 pre_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre8 rbls8 pre_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre9 rbls9 pre_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre10 rbls10 pre_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre11 rbls11 pre_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre12 rbls12 pre_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre13 rbls13 pre_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre14 rbls14 pre_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* every cell starts at 0, so the first write flips it
.nodeset v(xsense.qs)=0 v(xsense.qr)={vdd}
+ v(xarray.xcell_0_0.q)=0 v(xarray.xcell_0_1.q)=0 v(xarray.xcell_0_2.q)=0 v(xarray.xcell_0_3.q)=0 v(xarray.xcell_0_4.q)=0 v(xarray.xcell_0_5.q)=0 v(xarray.xcell_0_6.q)=0 v(xarray.xcell_0_7.q)=0 v(xarray.xcell_0_8.q)=0 v(xarray.xcell_0_9.q)=0 v(xarray.xcell_0_10.q)=0 v(xarray.xcell_0_11.q)=0 v(xarray.xcell_0_12.q)=0 v(xarray.xcell_0_13.q)=0 v(xarray.xcell_0_14.q)=0 v(xarray.xcell_0_15.q)=0
+ v(xarray.xcell_1_0.q)=0 v(xarray.xcell_1_1.q)=0 v(xarray.xcell_1_2.q)=0 v(xarray.xcell_1_3.q)=0 v(xarray.xcell_1_4.q)=0 v(xarray.xcell_1_5.q)=0 v(xarray.xcell_1_6.q)=0 v(xarray.xcell_1_7.q)=0 v(xarray.xcell_1_8.q)=0 v(xarray.xcell_1_9.q)=0 v(xarray.xcell_1_10.q)=0 v(xarray.xcell_1_11.q)=0 v(xarray.xcell_1_12.q)=0 v(xarray.xcell_1_13.q)=0 v(xarray.xcell_1_14.q)=0 v(xarray.xcell_1_15.q)=0
+ v(xarray.xcell_2_0.q)=0 v(xarray.xcell_2_1.q)=0 v(xarray.xcell_2_2.q)=0 v(xarray.xcell_2_3.q)=0 v(xarray.xcell_2_4.q)=0 v(xarray.xcell_2_5.q)=0 v(xarray.xcell_2_6.q)=0 v(xarray.xcell_2_7.q)=0 v(xarray.xcell_2_8.q)=0 v(xarray.xcell_2_9.q)=0 v(xarray.xcell_2_10.q)=0 v(xarray.xcell_2_11.q)=0 v(xarray.xcell_2_12.q)=0 v(xarray.xcell_2_13.q)=0 v(xarray.xcell_2_14.q)=0 v(xarray.xcell_2_15.q)=0
+ v(xarray.xcell_3_0.q)=0 v(xarray.xcell_3_1.q)=0 v(xarray.xcell_3_2.q)=0 v(xarray.xcell_3_3.q)=0 v(xarray.xcell_3_4.q)=0 v(xarray.xcell_3_5.q)=0 v(xarray.xcell_3_6.q)=0 v(xarray.xcell_3_7.q)=0 v(xarray.xcell_3_8.q)=0 v(xarray.xcell_3_9.q)=0 v(xarray.xcell_3_10.q)=0 v(xarray.xcell_3_11.q)=0 v(xarray.xcell_3_12.q)=0 v(xarray.xcell_3_13.q)=0 v(xarray.xcell_3_14.q)=0 v(xarray.xcell_3_15.q)=0
+ v(xarray.xcell_4_0.q)=0 v(xarray.xcell_4_1.q)=0 v(xarray.xcell_4_2.q)=0 v(xarray.xcell_4_3.q)=0 v(xarray.xcell_4_4.q)=0 v(xarray.xcell_4_5.q)=0 v(xarray.xcell_4_6.q)=0 v(xarray.xcell_4_7.q)=0 v(xarray.xcell_4_8.q)=0 v(xarray.xcell_4_9.q)=0 v(xarray.xcell_4_10.q)=0 v(xarray.xcell_4_11.q)=0 v(xarray.xcell_4_12.q)=0 v(xarray.xcell_4_13.q)=0 v(xarray.xcell_4_14.q)=0 v(xarray.xcell_4_15.q)=0
+ v(xarray.xcell_5_0.q)=0 v(xarray.xcell_5_1.q)=0 v(xarray.xcell_5_2.q)=0 v(xarray.xcell_5_3.q)=0 v(xarray.xcell_5_4.q)=0 v(xarray.xcell_5_5.q)=0 v(xarray.xcell_5_6.q)=0 v(xarray.xcell_5_7.q)=0 v(xarray.xcell_5_8.q)=0 v(xarray.xcell_5_9.q)=0 v(xarray.xcell_5_10.q)=0 v(xarray.xcell_5_11.q)=0 v(xarray.xcell_5_12.q)=0 v(xarray.xcell_5_13.q)=0 v(xarray.xcell_5_14.q)=0 v(xarray.xcell_5_15.q)=0
+ v(xarray.xcell_6_0.q)=0 v(xarray.xcell_6_1.q)=0 v(xarray.xcell_6_2.q)=0 v(xarray.xcell_6_3.q)=0 v(xarray.xcell_6_4.q)=0 v(xarray.xcell_6_5.q)=0 v(xarray.xcell_6_6.q)=0 v(xarray.xcell_6_7.q)=0 v(xarray.xcell_6_8.q)=0 v(xarray.xcell_6_9.q)=0 v(xarray.xcell_6_10.q)=0 v(xarray.xcell_6_11.q)=0 v(xarray.xcell_6_12.q)=0 v(xarray.xcell_6_13.q)=0 v(xarray.xcell_6_14.q)=0 v(xarray.xcell_6_15.q)=0
+ v(xarray.xcell_7_0.q)=0 v(xarray.xcell_7_1.q)=0 v(xarray.xcell_7_2.q)=0 v(xarray.xcell_7_3.q)=0 v(xarray.xcell_7_4.q)=0 v(xarray.xcell_7_5.q)=0 v(xarray.xcell_7_6.q)=0 v(xarray.xcell_7_7.q)=0 v(xarray.xcell_7_8.q)=0 v(xarray.xcell_7_9.q)=0 v(xarray.xcell_7_10.q)=0 v(xarray.xcell_7_11.q)=0 v(xarray.xcell_7_12.q)=0 v(xarray.xcell_7_13.q)=0 v(xarray.xcell_7_14.q)=0 v(xarray.xcell_7_15.q)=0
+ v(xarray.xcell_8_0.q)=0 v(xarray.xcell_8_1.q)=0 v(xarray.xcell_8_2.q)=0 v(xarray.xcell_8_3.q)=0 v(xarray.xcell_8_4.q)=0 v(xarray.xcell_8_5.q)=0 v(xarray.xcell_8_6.q)=0 v(xarray.xcell_8_7.q)=0 v(xarray.xcell_8_8.q)=0 v(xarray.xcell_8_9.q)=0 v(xarray.xcell_8_10.q)=0 v(xarray.xcell_8_11.q)=0 v(xarray.xcell_8_12.q)=0 v(xarray.xcell_8_13.q)=0 v(xarray.xcell_8_14.q)=0 v(xarray.xcell_8_15.q)=0
+ v(xarray.xcell_9_0.q)=0 v(xarray.xcell_9_1.q)=0 v(xarray.xcell_9_2.q)=0 v(xarray.xcell_9_3.q)=0 v(xarray.xcell_9_4.q)=0 v(xarray.xcell_9_5.q)=0 v(xarray.xcell_9_6.q)=0 v(xarray.xcell_9_7.q)=0 v(xarray.xcell_9_8.q)=0 v(xarray.xcell_9_9.q)=0 v(xarray.xcell_9_10.q)=0 v(xarray.xcell_9_11.q)=0 v(xarray.xcell_9_12.q)=0 v(xarray.xcell_9_13.q)=0 v(xarray.xcell_9_14.q)=0 v(xarray.xcell_9_15.q)=0
+ v(xarray.xcell_10_0.q)=0 v(xarray.xcell_10_1.q)=0 v(xarray.xcell_10_2.q)=0 v(xarray.xcell_10_3.q)=0 v(xarray.xcell_10_4.q)=0 v(xarray.xcell_10_5.q)=0 v(xarray.xcell_10_6.q)=0 v(xarray.xcell_10_7.q)=0 v(xarray.xcell_10_8.q)=0 v(xarray.xcell_10_9.q)=0 v(xarray.xcell_10_10.q)=0 v(xarray.xcell_10_11.q)=0 v(xarray.xcell_10_12.q)=0 v(xarray.xcell_10_13.q)=0 v(xarray.xcell_10_14.q)=0 v(xarray.xcell_10_15.q)=0
+ v(xarray.xcell_11_0.q)=0 v(xarray.xcell_11_1.q)=0 v(xarray.xcell_11_2.q)=0 v(xarray.xcell_11_3.q)=0 v(xarray.xcell_11_4.q)=0 v(xarray.xcell_11_5.q)=0 v(xarray.xcell_11_6.q)=0 v(xarray.xcell_11_7.q)=0 v(xarray.xcell_11_8.q)=0 v(xarray.xcell_11_9.q)=0 v(xarray.xcell_11_10.q)=0 v(xarray.xcell_11_11.q)=0 v(xarray.xcell_11_12.q)=0 v(xarray.xcell_11_13.q)=0 v(xarray.xcell_11_14.q)=0 v(xarray.xcell_11_15.q)=0
+ v(xarray.xcell_12_0.q)=0 v(xarray.xcell_12_1.q)=0 v(xarray.xcell_12_2.q)=0 v(xarray.xcell_12_3.q)=0 v(xarray.xcell_12_4.q)=0 v(xarray.xcell_12_5.q)=0 v(xarray.xcell_12_6.q)=0 v(xarray.xcell_12_7.q)=0 v(xarray.xcell_12_8.q)=0 v(xarray.xcell_12_9.q)=0 v(xarray.xcell_12_10.q)=0 v(xarray.xcell_12_11.q)=0 v(xarray.xcell_12_12.q)=0 v(xarray.xcell_12_13.q)=0 v(xarray.xcell_12_14.q)=0 v(xarray.xcell_12_15.q)=0
+ v(xarray.xcell_13_0.q)=0 v(xarray.xcell_13_1.q)=0 v(xarray.xcell_13_2.q)=0 v(xarray.xcell_13_3.q)=0 v(xarray.xcell_13_4.q)=0 v(xarray.xcell_13_5.q)=0 v(xarray.xcell_13_6.q)=0 v(xarray.xcell_13_7.q)=0 v(xarray.xcell_13_8.q)=0 v(xarray.xcell_13_9.q)=0 v(xarray.xcell_13_10.q)=0 v(xarray.xcell_13_11.q)=0 v(xarray.xcell_13_12.q)=0 v(xarray.xcell_13_13.q)=0 v(xarray.xcell_13_14.q)=0 v(xarray.xcell_13_15.q)=0
+ v(xarray.xcell_14_0.q)=0 v(xarray.xcell_14_1.q)=0 v(xarray.xcell_14_2.q)=0 v(xarray.xcell_14_3.q)=0 v(xarray.xcell_14_4.q)=0 v(xarray.xcell_14_5.q)=0 v(xarray.xcell_14_6.q)=0 v(xarray.xcell_14_7.q)=0 v(xarray.xcell_14_8.q)=0 v(xarray.xcell_14_9.q)=0 v(xarray.xcell_14_10.q)=0 v(xarray.xcell_14_11.q)=0 v(xarray.xcell_14_12.q)=0 v(xarray.xcell_14_13.q)=0 v(xarray.xcell_14_14.q)=0 v(xarray.xcell_14_15.q)=0
+ v(xarray.xcell_15_0.q)=0 v(xarray.xcell_15_1.q)=0 v(xarray.xcell_15_2.q)=0 v(xarray.xcell_15_3.q)=0 v(xarray.xcell_15_4.q)=0 v(xarray.xcell_15_5.q)=0 v(xarray.xcell_15_6.q)=0 v(xarray.xcell_15_7.q)=0 v(xarray.xcell_15_8.q)=0 v(xarray.xcell_15_9.q)=0 v(xarray.xcell_15_10.q)=0 v(xarray.xcell_15_11.q)=0 v(xarray.xcell_15_12.q)=0 v(xarray.xcell_15_13.q)=0 v(xarray.xcell_15_14.q)=0 v(xarray.xcell_15_15.q)=0
.tran 5n {tstop}
.save v(q) v(rwl7) v(rwl8) v(rbls15) v(vref)

* KLU: on the extracted array a run takes about 1 minute at ss against 2.4 with the default solver
.options klu
.control
let half = vdd / 2
let tone = t0 + 3 * tcyc
let tzero = t0 + 4 * tcyc
let qone = t0 + 4 * tcyc - 1n
let qzero = t0 + 5 * tcyc - 1n

* strobe of the macro
run
meas tran q_one find v(q) at=$&qone
meas tran q_zero find v(q) at=$&qzero
let errors = (q_one lt half) + (q_zero gt half)
echo "errors = $&errors"
if errors = 0
  meas tran rwl_one when v(rwl7)=$&half rise=1 from=$&tone
  meas tran q_rise when v(q)=$&half rise=1 from=$&tone
  meas tran rwl_zero when v(rwl8)=$&half rise=1 from=$&tzero
  meas tran q_fall when v(q)=$&half fall=1 from=$&tzero
  let access_one = (q_rise - rwl_one) * 1e9
  let access_zero = (q_fall - rwl_zero) * 1e9
  let access_time = max(access_one, access_zero)
  echo "access_time = $&access_time"
  echo "access_one = $&access_one"
  echo "access_zero = $&access_zero"
end
.endc
.end
