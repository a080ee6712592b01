* puca periphery testbench circuit: control, decoder, wordline and write drivers on two rows of bitcells

* supplies, the periphery alone on vdd
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vbuf vbuf 0 {vdd}
vsense vsense 0 {vdd}
vneg vneg_supply 0 {vneg}
rneg vneg_supply vneg 100

* inputs from rising-edge flip-flops: each changes 1 ns after a CLK rise
* cycles at half the clock period: write row 7 with 0000, write row 8 with FFFF, read row 7, write
* row 7 with FFFF cut by SLEEP, one cycle asleep with a write at CE and wake-up inside its high
* phase, read row 7
.param tperiod = {tclk/2}
.param tfirst = {tperiod/2}
.param tchange = {tfirst + 1n}
.param tsleep = {tfirst + 3*tperiod + tsleep_write}
.param twakeup = {tfirst + 4*tperiod + tsleep_write}
vclk clk_in 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tperiod/2 - tedge} {tperiod})
vsleep sleep_in 0 pwl(0 0 {tsleep} 0 {tsleep + tedge} {vdd} {twakeup} {vdd} {twakeup + tedge} 0)
vce ce_in 0 {vdd}
vwe we_in 0 pwl(0 {vdd} {tchange + 1*tperiod} {vdd} {tchange + 1*tperiod + tedge} 0 {tchange + 2*tperiod} 0 {tchange + 2*tperiod + tedge} {vdd} {tchange + 4*tperiod} {vdd} {tchange + 4*tperiod + tedge} 0)
va0 a0_in 0 pwl(0 {vdd} {tchange} {vdd} {tchange + tedge} 0 {tchange + 1*tperiod} 0 {tchange + 1*tperiod + tedge} {vdd})
va1 a1_in 0 pwl(0 {vdd} {tchange} {vdd} {tchange + tedge} 0 {tchange + 1*tperiod} 0 {tchange + 1*tperiod + tedge} {vdd})
va2 a2_in 0 pwl(0 {vdd} {tchange} {vdd} {tchange + tedge} 0 {tchange + 1*tperiod} 0 {tchange + 1*tperiod + tedge} {vdd})
va3 a3_in 0 pwl(0 0 {tchange} 0 {tchange + tedge} {vdd} {tchange + 1*tperiod} {vdd} {tchange + 1*tperiod + tedge} 0)
vd0 d0_in 0 pwl(0 0 {tchange} 0 {tchange + tedge} {vdd})
vd1 d1_in 0 pwl(0 0 {tchange} 0 {tchange + tedge} {vdd})
vd2 d2_in 0 pwl(0 0 {tchange} 0 {tchange + tedge} {vdd})
vd3 d3_in 0 pwl(0 0 {tchange} 0 {tchange + tedge} {vdd})
vd4 d4_in 0 pwl(0 0 {tchange} 0 {tchange + tedge} {vdd})
vd5 d5_in 0 pwl(0 0 {tchange} 0 {tchange + tedge} {vdd})
vd6 d6_in 0 pwl(0 0 {tchange} 0 {tchange + tedge} {vdd})
vd7 d7_in 0 pwl(0 0 {tchange} 0 {tchange + tedge} {vdd})
vd8 d8_in 0 pwl(0 0 {tchange} 0 {tchange + tedge} {vdd})
vd9 d9_in 0 pwl(0 0 {tchange} 0 {tchange + tedge} {vdd})
vd10 d10_in 0 pwl(0 0 {tchange} 0 {tchange + tedge} {vdd})
vd11 d11_in 0 pwl(0 0 {tchange} 0 {tchange + tedge} {vdd})
vd12 d12_in 0 pwl(0 0 {tchange} 0 {tchange + tedge} {vdd})
vd13 d13_in 0 pwl(0 0 {tchange} 0 {tchange + tedge} {vdd})
vd14 d14_in 0 pwl(0 0 {tchange} 0 {tchange + tedge} {vdd})
vd15 d15_in 0 pwl(0 0 {tchange} 0 {tchange + tedge} {vdd})

* input buffers
xbuf_clk clk_in 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2
xbuf_sleep sleep_in 0 0 vbuf vbuf sleep sky130_fd_sc_hd__buf_2
xbuf_ce ce_in 0 0 vbuf vbuf ce sky130_fd_sc_hd__buf_2
xbuf_we we_in 0 0 vbuf vbuf we sky130_fd_sc_hd__buf_2
xbuf_a0 a0_in 0 0 vbuf vbuf a0 sky130_fd_sc_hd__buf_2
xbuf_a1 a1_in 0 0 vbuf vbuf a1 sky130_fd_sc_hd__buf_2
xbuf_a2 a2_in 0 0 vbuf vbuf a2 sky130_fd_sc_hd__buf_2
xbuf_a3 a3_in 0 0 vbuf vbuf a3 sky130_fd_sc_hd__buf_2
xbuf_d0 d0_in 0 0 vbuf vbuf d0 sky130_fd_sc_hd__buf_2
xbuf_d1 d1_in 0 0 vbuf vbuf d1 sky130_fd_sc_hd__buf_2
xbuf_d2 d2_in 0 0 vbuf vbuf d2 sky130_fd_sc_hd__buf_2
xbuf_d3 d3_in 0 0 vbuf vbuf d3 sky130_fd_sc_hd__buf_2
xbuf_d4 d4_in 0 0 vbuf vbuf d4 sky130_fd_sc_hd__buf_2
xbuf_d5 d5_in 0 0 vbuf vbuf d5 sky130_fd_sc_hd__buf_2
xbuf_d6 d6_in 0 0 vbuf vbuf d6 sky130_fd_sc_hd__buf_2
xbuf_d7 d7_in 0 0 vbuf vbuf d7 sky130_fd_sc_hd__buf_2
xbuf_d8 d8_in 0 0 vbuf vbuf d8 sky130_fd_sc_hd__buf_2
xbuf_d9 d9_in 0 0 vbuf vbuf d9 sky130_fd_sc_hd__buf_2
xbuf_d10 d10_in 0 0 vbuf vbuf d10 sky130_fd_sc_hd__buf_2
xbuf_d11 d11_in 0 0 vbuf vbuf d11 sky130_fd_sc_hd__buf_2
xbuf_d12 d12_in 0 0 vbuf vbuf d12 sky130_fd_sc_hd__buf_2
xbuf_d13 d13_in 0 0 vbuf vbuf d13 sky130_fd_sc_hd__buf_2
xbuf_d14 d14_in 0 0 vbuf vbuf d14 sky130_fd_sc_hd__buf_2
xbuf_d15 d15_in 0 0 vbuf vbuf d15 sky130_fd_sc_hd__buf_2

* periphery
xctrl vdd 0 sleep clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13
+ d14 d15 al0 al1 al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 rd wr wen pre_b clamp stren puca_ctrl
xdecoder vdd 0 al0 al1 al2 al3 rd wr
+ rsb0 rsb1 rsb2 rsb3 rsb4 rsb5 rsb6 rsb7 rsb8 rsb9 rsb10 rsb11 rsb12 rsb13 rsb14 rsb15
+ wsb0 wsb1 wsb2 wsb3 wsb4 wsb5 wsb6 wsb7 wsb8 wsb9 wsb10 wsb11 wsb12 wsb13 wsb14 wsb15 puca_decoder
xrwl0 vdd 0 vneg rsb0 rwl0 puca_wldrv
xrwl1 vdd 0 vneg rsb1 rwl1 puca_wldrv
xrwl2 vdd 0 vneg rsb2 rwl2 puca_wldrv
xrwl3 vdd 0 vneg rsb3 rwl3 puca_wldrv
xrwl4 vdd 0 vneg rsb4 rwl4 puca_wldrv
xrwl5 vdd 0 vneg rsb5 rwl5 puca_wldrv
xrwl6 vdd 0 vneg rsb6 rwl6 puca_wldrv
xrwl7 vdd 0 vneg rsb7 rwl7 puca_wldrv
xrwl8 vdd 0 vneg rsb8 rwl8 puca_wldrv
xrwl9 vdd 0 vneg rsb9 rwl9 puca_wldrv
xrwl10 vdd 0 vneg rsb10 rwl10 puca_wldrv
xrwl11 vdd 0 vneg rsb11 rwl11 puca_wldrv
xrwl12 vdd 0 vneg rsb12 rwl12 puca_wldrv
xrwl13 vdd 0 vneg rsb13 rwl13 puca_wldrv
xrwl14 vdd 0 vneg rsb14 rwl14 puca_wldrv
xrwl15 vdd 0 vneg rsb15 rwl15 puca_wldrv
xwwl0 vdd 0 vneg wsb0 wwl0 puca_wldrv
xwwl1 vdd 0 vneg wsb1 wwl1 puca_wldrv
xwwl2 vdd 0 vneg wsb2 wwl2 puca_wldrv
xwwl3 vdd 0 vneg wsb3 wwl3 puca_wldrv
xwwl4 vdd 0 vneg wsb4 wwl4 puca_wldrv
xwwl5 vdd 0 vneg wsb5 wwl5 puca_wldrv
xwwl6 vdd 0 vneg wsb6 wwl6 puca_wldrv
xwwl7 vdd 0 vneg wsb7 wwl7 puca_wldrv
xwwl8 vdd 0 vneg wsb8 wwl8 puca_wldrv
xwwl9 vdd 0 vneg wsb9 wwl9 puca_wldrv
xwwl10 vdd 0 vneg wsb10 wwl10 puca_wldrv
xwwl11 vdd 0 vneg wsb11 wwl11 puca_wldrv
xwwl12 vdd 0 vneg wsb12 wwl12 puca_wldrv
xwwl13 vdd 0 vneg wsb13 wwl13 puca_wldrv
xwwl14 vdd 0 vneg wsb14 wwl14 puca_wldrv
xwwl15 vdd 0 vneg wsb15 wwl15 puca_wldrv
xwrite0 vdd 0 dl0 wen wbl0 wblb0 puca_wrdrv
xwrite1 vdd 0 dl1 wen wbl1 wblb1 puca_wrdrv
xwrite2 vdd 0 dl2 wen wbl2 wblb2 puca_wrdrv
xwrite3 vdd 0 dl3 wen wbl3 wblb3 puca_wrdrv
xwrite4 vdd 0 dl4 wen wbl4 wblb4 puca_wrdrv
xwrite5 vdd 0 dl5 wen wbl5 wblb5 puca_wrdrv
xwrite6 vdd 0 dl6 wen wbl6 wblb6 puca_wrdrv
xwrite7 vdd 0 dl7 wen wbl7 wblb7 puca_wrdrv
xwrite8 vdd 0 dl8 wen wbl8 wblb8 puca_wrdrv
xwrite9 vdd 0 dl9 wen wbl9 wblb9 puca_wrdrv
xwrite10 vdd 0 dl10 wen wbl10 wblb10 puca_wrdrv
xwrite11 vdd 0 dl11 wen wbl11 wblb11 puca_wrdrv
xwrite12 vdd 0 dl12 wen wbl12 wblb12 puca_wrdrv
xwrite13 vdd 0 dl13 wen wbl13 wblb13 puca_wrdrv
xwrite14 vdd 0 dl14 wen wbl14 wblb14 puca_wrdrv
xwrite15 vdd 0 dl15 wen wbl15 wblb15 puca_wrdrv

* wire estimates
crwl0 rwl0 0 30f
cwwl0 wwl0 0 30f
crwl1 rwl1 0 30f
cwwl1 wwl1 0 30f
crwl2 rwl2 0 30f
cwwl2 wwl2 0 30f
crwl3 rwl3 0 30f
cwwl3 wwl3 0 30f
crwl4 rwl4 0 30f
cwwl4 wwl4 0 30f
crwl5 rwl5 0 30f
cwwl5 wwl5 0 30f
crwl6 rwl6 0 30f
cwwl6 wwl6 0 30f
crwl7 rwl7 0 30f
cwwl7 wwl7 0 30f
crwl8 rwl8 0 30f
cwwl8 wwl8 0 30f
crwl9 rwl9 0 30f
cwwl9 wwl9 0 30f
crwl10 rwl10 0 30f
cwwl10 wwl10 0 30f
crwl11 rwl11 0 30f
cwwl11 wwl11 0 30f
crwl12 rwl12 0 30f
cwwl12 wwl12 0 30f
crwl13 rwl13 0 30f
cwwl13 wwl13 0 30f
crwl14 rwl14 0 30f
cwwl14 wwl14 0 30f
crwl15 rwl15 0 30f
cwwl15 wwl15 0 30f
cwbl0 wbl0 0 30f
cwblb0 wblb0 0 30f
crbl0 rbl0 0 30f
cwbl1 wbl1 0 30f
cwblb1 wblb1 0 30f
crbl1 rbl1 0 30f
cwbl2 wbl2 0 30f
cwblb2 wblb2 0 30f
crbl2 rbl2 0 30f
cwbl3 wbl3 0 30f
cwblb3 wblb3 0 30f
crbl3 rbl3 0 30f
cwbl4 wbl4 0 30f
cwblb4 wblb4 0 30f
crbl4 rbl4 0 30f
cwbl5 wbl5 0 30f
cwblb5 wblb5 0 30f
crbl5 rbl5 0 30f
cwbl6 wbl6 0 30f
cwblb6 wblb6 0 30f
crbl6 rbl6 0 30f
cwbl7 wbl7 0 30f
cwblb7 wblb7 0 30f
crbl7 rbl7 0 30f
cwbl8 wbl8 0 30f
cwblb8 wblb8 0 30f
crbl8 rbl8 0 30f
cwbl9 wbl9 0 30f
cwblb9 wblb9 0 30f
crbl9 rbl9 0 30f
cwbl10 wbl10 0 30f
cwblb10 wblb10 0 30f
crbl10 rbl10 0 30f
cwbl11 wbl11 0 30f
cwblb11 wblb11 0 30f
crbl11 rbl11 0 30f
cwbl12 wbl12 0 30f
cwblb12 wblb12 0 30f
crbl12 rbl12 0 30f
cwbl13 wbl13 0 30f
cwblb13 wblb13 0 30f
crbl13 rbl13 0 30f
cwbl14 wbl14 0 30f
cwblb14 wblb14 0 30f
crbl14 rbl14 0 30f
cwbl15 wbl15 0 30f
cwblb15 wblb15 0 30f
crbl15 rbl15 0 30f

* read bitline precharge and clamp, in place of the sense block
xpre0 rbl0 pre_b vsense vsense sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp0 rbl0 clamp 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre1 rbl1 pre_b vsense vsense sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp1 rbl1 clamp 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre2 rbl2 pre_b vsense vsense sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp2 rbl2 clamp 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre3 rbl3 pre_b vsense vsense sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp3 rbl3 clamp 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre4 rbl4 pre_b vsense vsense sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp4 rbl4 clamp 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre5 rbl5 pre_b vsense vsense sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp5 rbl5 clamp 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre6 rbl6 pre_b vsense vsense sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp6 rbl6 clamp 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre7 rbl7 pre_b vsense vsense sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp7 rbl7 clamp 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre8 rbl8 pre_b vsense vsense sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp8 rbl8 clamp 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre9 rbl9 pre_b vsense vsense sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp9 rbl9 clamp 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre10 rbl10 pre_b vsense vsense sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp10 rbl10 clamp 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre11 rbl11 pre_b vsense vsense sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp11 rbl11 clamp 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre12 rbl12 pre_b vsense vsense sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp12 rbl12 clamp 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre13 rbl13 pre_b vsense vsense sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp13 rbl13 clamp 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre14 rbl14 pre_b vsense vsense sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp14 rbl14 clamp 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre15 rbl15 pre_b vsense vsense sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp15 rbl15 clamp 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* the reference string's foot switch on STREN
xstrload 0 stren 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* rows 7 and 8 are bitcells, row 7 starting at FFFF and row 8 at 0000
xcell7_0 wwl7 rwl7 wbl0 wblb0 rbl0 vdda 0 puca_bitcell
xcell7_1 wwl7 rwl7 wbl1 wblb1 rbl1 vdda 0 puca_bitcell
xcell7_2 wwl7 rwl7 wbl2 wblb2 rbl2 vdda 0 puca_bitcell
xcell7_3 wwl7 rwl7 wbl3 wblb3 rbl3 vdda 0 puca_bitcell
xcell7_4 wwl7 rwl7 wbl4 wblb4 rbl4 vdda 0 puca_bitcell
xcell7_5 wwl7 rwl7 wbl5 wblb5 rbl5 vdda 0 puca_bitcell
xcell7_6 wwl7 rwl7 wbl6 wblb6 rbl6 vdda 0 puca_bitcell
xcell7_7 wwl7 rwl7 wbl7 wblb7 rbl7 vdda 0 puca_bitcell
xcell7_8 wwl7 rwl7 wbl8 wblb8 rbl8 vdda 0 puca_bitcell
xcell7_9 wwl7 rwl7 wbl9 wblb9 rbl9 vdda 0 puca_bitcell
xcell7_10 wwl7 rwl7 wbl10 wblb10 rbl10 vdda 0 puca_bitcell
xcell7_11 wwl7 rwl7 wbl11 wblb11 rbl11 vdda 0 puca_bitcell
xcell7_12 wwl7 rwl7 wbl12 wblb12 rbl12 vdda 0 puca_bitcell
xcell7_13 wwl7 rwl7 wbl13 wblb13 rbl13 vdda 0 puca_bitcell
xcell7_14 wwl7 rwl7 wbl14 wblb14 rbl14 vdda 0 puca_bitcell
xcell7_15 wwl7 rwl7 wbl15 wblb15 rbl15 vdda 0 puca_bitcell
xcell8_0 wwl8 rwl8 wbl0 wblb0 rbl0 vdda 0 puca_bitcell
xcell8_1 wwl8 rwl8 wbl1 wblb1 rbl1 vdda 0 puca_bitcell
xcell8_2 wwl8 rwl8 wbl2 wblb2 rbl2 vdda 0 puca_bitcell
xcell8_3 wwl8 rwl8 wbl3 wblb3 rbl3 vdda 0 puca_bitcell
xcell8_4 wwl8 rwl8 wbl4 wblb4 rbl4 vdda 0 puca_bitcell
xcell8_5 wwl8 rwl8 wbl5 wblb5 rbl5 vdda 0 puca_bitcell
xcell8_6 wwl8 rwl8 wbl6 wblb6 rbl6 vdda 0 puca_bitcell
xcell8_7 wwl8 rwl8 wbl7 wblb7 rbl7 vdda 0 puca_bitcell
xcell8_8 wwl8 rwl8 wbl8 wblb8 rbl8 vdda 0 puca_bitcell
xcell8_9 wwl8 rwl8 wbl9 wblb9 rbl9 vdda 0 puca_bitcell
xcell8_10 wwl8 rwl8 wbl10 wblb10 rbl10 vdda 0 puca_bitcell
xcell8_11 wwl8 rwl8 wbl11 wblb11 rbl11 vdda 0 puca_bitcell
xcell8_12 wwl8 rwl8 wbl12 wblb12 rbl12 vdda 0 puca_bitcell
xcell8_13 wwl8 rwl8 wbl13 wblb13 rbl13 vdda 0 puca_bitcell
xcell8_14 wwl8 rwl8 wbl14 wblb14 rbl14 vdda 0 puca_bitcell
xcell8_15 wwl8 rwl8 wbl15 wblb15 rbl15 vdda 0 puca_bitcell
.ic v(xcell7_0.q)={vdd} v(xcell7_0.qb)=0 v(xcell7_1.q)={vdd} v(xcell7_1.qb)=0 v(xcell7_2.q)={vdd} v(xcell7_2.qb)=0 v(xcell7_3.q)={vdd} v(xcell7_3.qb)=0
.ic v(xcell7_4.q)={vdd} v(xcell7_4.qb)=0 v(xcell7_5.q)={vdd} v(xcell7_5.qb)=0 v(xcell7_6.q)={vdd} v(xcell7_6.qb)=0 v(xcell7_7.q)={vdd} v(xcell7_7.qb)=0
.ic v(xcell7_8.q)={vdd} v(xcell7_8.qb)=0 v(xcell7_9.q)={vdd} v(xcell7_9.qb)=0 v(xcell7_10.q)={vdd} v(xcell7_10.qb)=0 v(xcell7_11.q)={vdd} v(xcell7_11.qb)=0
.ic v(xcell7_12.q)={vdd} v(xcell7_12.qb)=0 v(xcell7_13.q)={vdd} v(xcell7_13.qb)=0 v(xcell7_14.q)={vdd} v(xcell7_14.qb)=0 v(xcell7_15.q)={vdd} v(xcell7_15.qb)=0
.ic v(xcell8_0.q)=0 v(xcell8_0.qb)={vdd} v(xcell8_1.q)=0 v(xcell8_1.qb)={vdd} v(xcell8_2.q)=0 v(xcell8_2.qb)={vdd} v(xcell8_3.q)=0 v(xcell8_3.qb)={vdd}
.ic v(xcell8_4.q)=0 v(xcell8_4.qb)={vdd} v(xcell8_5.q)=0 v(xcell8_5.qb)={vdd} v(xcell8_6.q)=0 v(xcell8_6.qb)={vdd} v(xcell8_7.q)=0 v(xcell8_7.qb)={vdd}
.ic v(xcell8_8.q)=0 v(xcell8_8.qb)={vdd} v(xcell8_9.q)=0 v(xcell8_9.qb)={vdd} v(xcell8_10.q)=0 v(xcell8_10.qb)={vdd} v(xcell8_11.q)=0 v(xcell8_11.qb)={vdd}
.ic v(xcell8_12.q)=0 v(xcell8_12.qb)={vdd} v(xcell8_13.q)=0 v(xcell8_13.qb)={vdd} v(xcell8_14.q)=0 v(xcell8_14.qb)={vdd} v(xcell8_15.q)=0 v(xcell8_15.qb)={vdd}

* the other rows as gate loads: 32 write access gates and 16 read gates a row
xwload0 0 wwl0 0 0 sky130_fd_pr__nfet_01v8 l=1 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload0 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload1 0 wwl1 0 0 sky130_fd_pr__nfet_01v8 l=1 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload1 0 rwl1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload2 0 wwl2 0 0 sky130_fd_pr__nfet_01v8 l=1 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload2 0 rwl2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload3 0 wwl3 0 0 sky130_fd_pr__nfet_01v8 l=1 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload3 0 rwl3 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload4 0 wwl4 0 0 sky130_fd_pr__nfet_01v8 l=1 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload4 0 rwl4 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload5 0 wwl5 0 0 sky130_fd_pr__nfet_01v8 l=1 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload5 0 rwl5 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload6 0 wwl6 0 0 sky130_fd_pr__nfet_01v8 l=1 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload6 0 rwl6 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload9 0 wwl9 0 0 sky130_fd_pr__nfet_01v8 l=1 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload9 0 rwl9 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload10 0 wwl10 0 0 sky130_fd_pr__nfet_01v8 l=1 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload10 0 rwl10 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload11 0 wwl11 0 0 sky130_fd_pr__nfet_01v8 l=1 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload11 0 rwl11 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload12 0 wwl12 0 0 sky130_fd_pr__nfet_01v8 l=1 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload12 0 rwl12 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload13 0 wwl13 0 0 sky130_fd_pr__nfet_01v8 l=1 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload13 0 rwl13 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload14 0 wwl14 0 0 sky130_fd_pr__nfet_01v8 l=1 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload14 0 rwl14 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload15 0 wwl15 0 0 sky130_fd_pr__nfet_01v8 l=1 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload15 0 rwl15 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28

* the other 14 write access drains of each bitline, held off
xbload0 wbl0 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload0 wblb0 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload1 wbl1 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload1 wblb1 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload2 wbl2 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload2 wblb2 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload3 wbl3 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload3 wblb3 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload4 wbl4 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload4 wblb4 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload5 wbl5 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload5 wblb5 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload6 wbl6 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload6 wblb6 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload7 wbl7 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload7 wblb7 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload8 wbl8 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload8 wblb8 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload9 wbl9 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload9 wblb9 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload10 wbl10 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload10 wblb10 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload11 wbl11 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload11 wblb11 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload12 wbl12 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload12 wblb12 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload13 wbl13 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload13 wblb13 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload14 wbl14 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload14 wblb14 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload15 wbl15 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload15 wblb15 vneg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4

* VNEG decoupling of the top cell
xcneg vneg 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* trapezoidal integration rings on the fast logic edges and shows overshoot that is not there;
* KLU finds the operating point under the .ic of the cells in a tenth of the time of the default
* solver, and trtol=1 follows the overshoot of the fast edges that the default of 7 steps over
.options klu method=gear trtol=1
