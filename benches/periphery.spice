puca periphery: control, decoder, wordline and write drivers on two rows of bitcells
.include benches/include/timing.spice

* supplies, the periphery alone on vdd
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vbuf vbuf 0 {vdd}
vsense vsense 0 {vdd}
vneg vneg_supply 0 {vneg}
rneg vneg_supply vneg 100

* inputs from rising-edge flip-flops: each changes 1 ns after a CLK rise
* cycles: idle, write row 7 with 0000, write row 8 with FFFF, read row 7, read row 8,
* write row 7 with FFFF cut by SLEEP 30 ns after CLK rises, two cycles asleep with CE high,
* wake-up inside a high phase, read row 7
.param tstep = {tclk/2 + 1n}
.param tsleep = {tclk/2 + 5*tclk + 30n}
.param twakeup = {tclk/2 + 7*tclk + 20n}
vclk clk_in 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
vsleep sleep_in 0 pwl(0 0 {tsleep} 0 {tsleep + tedge} {vdd} {twakeup} {vdd} {twakeup + tedge} 0)
vce ce_in 0 pwl(0 0 {tstep + 0*tclk} 0 {tstep + 0*tclk + tedge} {vdd})
vwe we_in 0 pwl(0 0 {tstep + 0*tclk} 0 {tstep + 0*tclk + tedge} {vdd} {tstep + 2*tclk} {vdd} {tstep + 2*tclk + tedge} 0 {tstep + 4*tclk} 0 {tstep + 4*tclk + tedge} {vdd} {tstep + 6*tclk} {vdd} {tstep + 6*tclk + tedge} 0)
va0 a0_in 0 pwl(0 0 {tstep + 0*tclk} 0 {tstep + 0*tclk + tedge} {vdd} {tstep + 1*tclk} {vdd} {tstep + 1*tclk + tedge} 0 {tstep + 2*tclk} 0 {tstep + 2*tclk + tedge} {vdd} {tstep + 3*tclk} {vdd} {tstep + 3*tclk + tedge} 0 {tstep + 4*tclk} 0 {tstep + 4*tclk + tedge} {vdd} {tstep + 5*tclk} {vdd} {tstep + 5*tclk + tedge} 0 {tstep + 6*tclk} 0 {tstep + 6*tclk + tedge} {vdd})
va1 a1_in 0 pwl(0 0 {tstep + 0*tclk} 0 {tstep + 0*tclk + tedge} {vdd} {tstep + 1*tclk} {vdd} {tstep + 1*tclk + tedge} 0 {tstep + 2*tclk} 0 {tstep + 2*tclk + tedge} {vdd} {tstep + 3*tclk} {vdd} {tstep + 3*tclk + tedge} 0 {tstep + 4*tclk} 0 {tstep + 4*tclk + tedge} {vdd} {tstep + 5*tclk} {vdd} {tstep + 5*tclk + tedge} 0 {tstep + 6*tclk} 0 {tstep + 6*tclk + tedge} {vdd})
va2 a2_in 0 pwl(0 0 {tstep + 0*tclk} 0 {tstep + 0*tclk + tedge} {vdd} {tstep + 1*tclk} {vdd} {tstep + 1*tclk + tedge} 0 {tstep + 2*tclk} 0 {tstep + 2*tclk + tedge} {vdd} {tstep + 3*tclk} {vdd} {tstep + 3*tclk + tedge} 0 {tstep + 4*tclk} 0 {tstep + 4*tclk + tedge} {vdd} {tstep + 5*tclk} {vdd} {tstep + 5*tclk + tedge} 0 {tstep + 7*tclk} 0 {tstep + 7*tclk + tedge} {vdd})
va3 a3_in 0 pwl(0 0 {tstep + 1*tclk} 0 {tstep + 1*tclk + tedge} {vdd} {tstep + 2*tclk} {vdd} {tstep + 2*tclk + tedge} 0 {tstep + 3*tclk} 0 {tstep + 3*tclk + tedge} {vdd} {tstep + 4*tclk} {vdd} {tstep + 4*tclk + tedge} 0 {tstep + 5*tclk} 0 {tstep + 5*tclk + tedge} {vdd} {tstep + 6*tclk} {vdd} {tstep + 6*tclk + tedge} 0)
vd0 d0_in 0 pwl(0 0 {tstep + 1*tclk} 0 {tstep + 1*tclk + tedge} {vdd} {tstep + 5*tclk} {vdd} {tstep + 5*tclk + tedge} 0)
vd1 d1_in 0 pwl(0 0 {tstep + 1*tclk} 0 {tstep + 1*tclk + tedge} {vdd} {tstep + 5*tclk} {vdd} {tstep + 5*tclk + tedge} 0)
vd2 d2_in 0 pwl(0 0 {tstep + 1*tclk} 0 {tstep + 1*tclk + tedge} {vdd} {tstep + 5*tclk} {vdd} {tstep + 5*tclk + tedge} 0)
vd3 d3_in 0 pwl(0 0 {tstep + 1*tclk} 0 {tstep + 1*tclk + tedge} {vdd} {tstep + 5*tclk} {vdd} {tstep + 5*tclk + tedge} 0)
vd4 d4_in 0 pwl(0 0 {tstep + 1*tclk} 0 {tstep + 1*tclk + tedge} {vdd} {tstep + 5*tclk} {vdd} {tstep + 5*tclk + tedge} 0)
vd5 d5_in 0 pwl(0 0 {tstep + 1*tclk} 0 {tstep + 1*tclk + tedge} {vdd} {tstep + 5*tclk} {vdd} {tstep + 5*tclk + tedge} 0)
vd6 d6_in 0 pwl(0 0 {tstep + 1*tclk} 0 {tstep + 1*tclk + tedge} {vdd} {tstep + 5*tclk} {vdd} {tstep + 5*tclk + tedge} 0)
vd7 d7_in 0 pwl(0 0 {tstep + 1*tclk} 0 {tstep + 1*tclk + tedge} {vdd} {tstep + 5*tclk} {vdd} {tstep + 5*tclk + tedge} 0)
vd8 d8_in 0 pwl(0 0 {tstep + 1*tclk} 0 {tstep + 1*tclk + tedge} {vdd} {tstep + 5*tclk} {vdd} {tstep + 5*tclk + tedge} 0)
vd9 d9_in 0 pwl(0 0 {tstep + 1*tclk} 0 {tstep + 1*tclk + tedge} {vdd} {tstep + 5*tclk} {vdd} {tstep + 5*tclk + tedge} 0)
vd10 d10_in 0 pwl(0 0 {tstep + 1*tclk} 0 {tstep + 1*tclk + tedge} {vdd} {tstep + 5*tclk} {vdd} {tstep + 5*tclk + tedge} 0)
vd11 d11_in 0 pwl(0 0 {tstep + 1*tclk} 0 {tstep + 1*tclk + tedge} {vdd} {tstep + 5*tclk} {vdd} {tstep + 5*tclk + tedge} 0)
vd12 d12_in 0 pwl(0 0 {tstep + 1*tclk} 0 {tstep + 1*tclk + tedge} {vdd} {tstep + 5*tclk} {vdd} {tstep + 5*tclk + tedge} 0)
vd13 d13_in 0 pwl(0 0 {tstep + 1*tclk} 0 {tstep + 1*tclk + tedge} {vdd} {tstep + 5*tclk} {vdd} {tstep + 5*tclk + tedge} 0)
vd14 d14_in 0 pwl(0 0 {tstep + 1*tclk} 0 {tstep + 1*tclk + tedge} {vdd} {tstep + 5*tclk} {vdd} {tstep + 5*tclk + tedge} 0)
vd15 d15_in 0 pwl(0 0 {tstep + 1*tclk} 0 {tstep + 1*tclk + tedge} {vdd} {tstep + 5*tclk} {vdd} {tstep + 5*tclk + tedge} 0)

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
xwload0 0 wwl0 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload0 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload1 0 wwl1 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload1 0 rwl1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload2 0 wwl2 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload2 0 rwl2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload3 0 wwl3 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload3 0 rwl3 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload4 0 wwl4 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload4 0 rwl4 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload5 0 wwl5 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload5 0 rwl5 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload6 0 wwl6 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload6 0 rwl6 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload9 0 wwl9 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload9 0 rwl9 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload10 0 wwl10 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload10 0 rwl10 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload11 0 wwl11 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload11 0 rwl11 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload12 0 wwl12 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload12 0 rwl12 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload13 0 wwl13 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload13 0 rwl13 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload14 0 wwl14 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload14 0 rwl14 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xwload15 0 wwl15 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=13.44 ad=1.9 as=1.9 pd=28 ps=28
xrload15 0 rwl15 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad=1.9 as=1.9 pd=28 ps=28

* the other 14 write access drains of each bitline, held off
xbload0 wbl0 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload0 wblb0 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload1 wbl1 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload1 wblb1 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload2 wbl2 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload2 wblb2 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload3 wbl3 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload3 wblb3 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload4 wbl4 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload4 wblb4 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload5 wbl5 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload5 wblb5 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload6 wbl6 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload6 wblb6 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload7 wbl7 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload7 wblb7 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload8 wbl8 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload8 wblb8 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload9 wbl9 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload9 wblb9 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload10 wbl10 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload10 wblb10 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload11 wbl11 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload11 wblb11 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload12 wbl12 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload12 wblb12 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload13 wbl13 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload13 wblb13 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload14 wbl14 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload14 wblb14 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbload15 wbl15 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4
xbbload15 wblb15 vneg 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=5.88 ad=0.84 as=0.84 pd=8.4 ps=8.4

* VNEG decoupling of the top cell
xcneg vneg 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* trapezoidal integration rings on the fast logic edges and shows overshoot that is not there
.options method=gear

.control
save clk sleep rd wr wen pre_b clamp stren vneg vneg_supply vdd vdda i(vdd)
save rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
save wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
save wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
save wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
save xcell7_0.q xcell7_1.q xcell7_2.q xcell7_3.q xcell7_4.q xcell7_5.q xcell7_6.q xcell7_7.q
save xcell7_8.q xcell7_9.q xcell7_10.q xcell7_11.q xcell7_12.q xcell7_13.q xcell7_14.q xcell7_15.q
save xcell8_0.q xcell8_1.q xcell8_2.q xcell8_3.q xcell8_4.q xcell8_5.q xcell8_6.q xcell8_7.q
save xcell8_8.q xcell8_9.q xcell8_10.q xcell8_11.q xcell8_12.q xcell8_13.q xcell8_14.q xcell8_15.q
save xcell7_0.qb xcell7_1.qb xcell7_2.qb xcell7_3.qb xcell7_4.qb xcell7_5.qb xcell7_6.qb xcell7_7.qb
save xcell7_8.qb xcell7_9.qb xcell7_10.qb xcell7_11.qb xcell7_12.qb xcell7_13.qb xcell7_14.qb xcell7_15.qb
save xcell8_0.qb xcell8_1.qb xcell8_2.qb xcell8_3.qb xcell8_4.qb xcell8_5.qb xcell8_6.qb xcell8_7.qb
save xcell8_8.qb xcell8_9.qb xcell8_10.qb xcell8_11.qb xcell8_12.qb xcell8_13.qb xcell8_14.qb xcell8_15.qb
save rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
save rsb0 rsb1 rsb2 rsb3 rsb4 rsb5 rsb6 rsb7 rsb8 rsb9 rsb10 rsb11 rsb12 rsb13 rsb14 rsb15
save wsb0 wsb1 wsb2 wsb3 wsb4 wsb5 wsb6 wsb7 wsb8 wsb9 wsb10 wsb11 wsb12 wsb13 wsb14 wsb15
save xrwl0.wlb xrwl1.wlb xrwl2.wlb xrwl3.wlb xrwl4.wlb xrwl5.wlb xrwl6.wlb xrwl7.wlb xrwl8.wlb xrwl9.wlb xrwl10.wlb xrwl11.wlb xrwl12.wlb xrwl13.wlb xrwl14.wlb xrwl15.wlb
save xrwl0.ps xrwl1.ps xrwl2.ps xrwl3.ps xrwl4.ps xrwl5.ps xrwl6.ps xrwl7.ps xrwl8.ps xrwl9.ps xrwl10.ps xrwl11.ps xrwl12.ps xrwl13.ps xrwl14.ps xrwl15.ps
save xrwl0.ns xrwl1.ns xrwl2.ns xrwl3.ns xrwl4.ns xrwl5.ns xrwl6.ns xrwl7.ns xrwl8.ns xrwl9.ns xrwl10.ns xrwl11.ns xrwl12.ns xrwl13.ns xrwl14.ns xrwl15.ns
save xwwl0.wlb xwwl1.wlb xwwl2.wlb xwwl3.wlb xwwl4.wlb xwwl5.wlb xwwl6.wlb xwwl7.wlb xwwl8.wlb xwwl9.wlb xwwl10.wlb xwwl11.wlb xwwl12.wlb xwwl13.wlb xwwl14.wlb xwwl15.wlb
save xwwl0.ps xwwl1.ps xwwl2.ps xwwl3.ps xwwl4.ps xwwl5.ps xwwl6.ps xwwl7.ps xwwl8.ps xwwl9.ps xwwl10.ps xwwl11.ps xwwl12.ps xwwl13.ps xwwl14.ps xwwl15.ps
save xwwl0.ns xwwl1.ns xwwl2.ns xwwl3.ns xwwl4.ns xwwl5.ns xwwl6.ns xwwl7.ns xwwl8.ns xwwl9.ns xwwl10.ns xwwl11.ns xwwl12.ns xwwl13.ns xwwl14.ns xwwl15.ns
save xwrite0.db xwrite1.db xwrite2.db xwrite3.db xwrite4.db xwrite5.db xwrite6.db xwrite7.db xwrite8.db xwrite9.db xwrite10.db xwrite11.db xwrite12.db xwrite13.db xwrite14.db xwrite15.db
save xwrite0.wbl_n xwrite1.wbl_n xwrite2.wbl_n xwrite3.wbl_n xwrite4.wbl_n xwrite5.wbl_n xwrite6.wbl_n xwrite7.wbl_n xwrite8.wbl_n xwrite9.wbl_n xwrite10.wbl_n xwrite11.wbl_n xwrite12.wbl_n xwrite13.wbl_n xwrite14.wbl_n xwrite15.wbl_n
save xwrite0.wblb_n xwrite1.wblb_n xwrite2.wblb_n xwrite3.wblb_n xwrite4.wblb_n xwrite5.wblb_n xwrite6.wblb_n xwrite7.wblb_n xwrite8.wblb_n xwrite9.wblb_n xwrite10.wblb_n xwrite11.wblb_n xwrite12.wblb_n xwrite13.wblb_n xwrite14.wblb_n xwrite15.wblb_n
save xwrite0.wbl_s xwrite1.wbl_s xwrite2.wbl_s xwrite3.wbl_s xwrite4.wbl_s xwrite5.wbl_s xwrite6.wbl_s xwrite7.wbl_s xwrite8.wbl_s xwrite9.wbl_s xwrite10.wbl_s xwrite11.wbl_s xwrite12.wbl_s xwrite13.wbl_s xwrite14.wbl_s xwrite15.wbl_s
save xwrite0.wblb_s xwrite1.wblb_s xwrite2.wblb_s xwrite3.wblb_s xwrite4.wblb_s xwrite5.wblb_s xwrite6.wblb_s xwrite7.wblb_s xwrite8.wblb_s xwrite9.wblb_s xwrite10.wblb_s xwrite11.wblb_s xwrite12.wblb_s xwrite13.wblb_s xwrite14.wblb_s xwrite15.wblb_s
tran 10p 950n 0 500p

let supply = v(vdd)[0]
let rail = v(vneg_supply)[0]
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply
let off = rail + 0.1
let period = 100n
let first = 50n

* delays
meas tran wwl_delay trig v(clk) val=$&half rise=2 targ v(wwl7) val=$&half rise=1 > /dev/null
meas tran rwl_delay trig v(clk) val=$&half rise=4 targ v(rwl7) val=$&half rise=1 > /dev/null
meas tran wl_close trig v(wr) val=$&half fall=1 targ v(wwl7) val=$&half fall=1 > /dev/null
meas tran wen_delay trig v(wr) val=$&half fall=1 targ v(wen) val=$&half fall=1 > /dev/null
meas tran sleep_close trig v(sleep) val=$&half rise=1 targ v(wwl7) val=$&half fall=2 > /dev/null
let wwl_delay_ns = wwl_delay*1e9
let rwl_delay_ns = rwl_delay*1e9
let wl_close_ns = wl_close*1e9
let wen_delay_ns = wen_delay*1e9
let sleep_close_ns = sleep_close*1e9
echo "wwl_delay_ns = $&wwl_delay_ns"
echo "rwl_delay_ns = $&rwl_delay_ns"
echo "wl_close_ns = $&wl_close_ns"
echo "wen_delay_ns = $&wen_delay_ns"
echo "sleep_close_ns = $&sleep_close_ns"

* precharge against the read wordline of the first read
meas tran pre_off when v(pre_b)=$&half rise=1 td=340n > /dev/null
meas tran read_open when v(rwl7)=$&half rise=1 > /dev/null
meas tran read_close when v(rwl7)=$&half fall=1 > /dev/null
meas tran pre_on when v(pre_b)=$&half fall=1 td=390n > /dev/null
let precharge_lead_ns = (read_open - pre_off)*1e9
let precharge_overlap_ns = (read_close - pre_on)*1e9
echo "precharge_lead_ns = $&precharge_lead_ns"
echo "precharge_overlap_ns = $&precharge_overlap_ns"

* bitline release after the wordline: write 0 to row 7, write 1 to row 8, then the write cut by sleep;
* a bitline falling from 20 ns before the wordline closes counts
meas tran close1 when v(wwl7)=$&half fall=1 > /dev/null
meas tran close2 when v(wwl8)=$&half fall=1 > /dev/null
meas tran close5 when v(wwl7)=$&half fall=2 > /dev/null
let from1 = close1 - 20n
let from2 = close2 - 20n
let from5 = close5 - 20n
let release = 1
let release_sleep = 1
foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran drop1 when v(wblb$col)=$&half fall=1 td=$&from1 > /dev/null
  meas tran drop2 when v(wbl$col)=$&half fall=1 td=$&from2 > /dev/null
  meas tran drop5 when v(wbl$col)=$&half fall=1 td=$&from5 > /dev/null
  let gap = drop1 - close1
  if gap < release
    let release = gap
  end
  let gap = drop2 - close2
  if gap < release
    let release = gap
  end
  let gap = drop5 - close5
  if gap < release_sleep
    let release_sleep = gap
  end
end
meas tran start1 when v(wblb0)=$&high fall=1 td=$&from1 > /dev/null
meas tran start2 when v(wbl0)=$&high fall=1 td=$&from2 > /dev/null
meas tran start5 when v(wbl0)=$&high fall=1 td=$&from5 > /dev/null
meas tran level1 find v(wwl7) at=$&start1 > /dev/null
meas tran level2 find v(wwl8) at=$&start2 > /dev/null
meas tran level5 find v(wwl7) at=$&start5 > /dev/null
let wl_at_release = level1
if level2 > wl_at_release
  let wl_at_release = level2
end
if level5 > wl_at_release
  let wl_at_release = level5
end
let wl_at_release_mv = wl_at_release*1000
let release_after_wl_ns = release*1e9
let release_after_sleep_wl_ns = release_sleep*1e9
echo "release_after_wl_ns = $&release_after_wl_ns"
echo "release_after_sleep_wl_ns = $&release_after_sleep_wl_ns"
echo "wl_at_release_mv = $&wl_at_release_mv"

* peak of every wordline in the cycles where its row is not selected
compose selected_write values 0 7 8 0 0 7 0 0 0
compose selected_read values 0 0 0 7 8 0 0 0 7
compose accessed values 0 1 1 1 1 1 0 0 1
let peak = -1
let cycle = 0
while cycle < 9
  let start = first + cycle*period
  if cycle = 0
    let start = 1n
  end
  let stop = start + period
  if stop > 949n
    let stop = 949n
  end
  let write_row = selected_write[cycle]
  let read_row = selected_read[cycle]
  let open = accessed[cycle]
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let index = $row
    meas tran level max v(wwl$row) from=$&start to=$&stop > /dev/null
    if (index <> write_row) | (open = 0) | (selected_read[cycle] > 0)
      if level > peak
        let peak = level
      end
    end
    meas tran level max v(rwl$row) from=$&start to=$&stop > /dev/null
    if (index <> read_row) | (open = 0) | (selected_write[cycle] > 0)
      if level > peak
        let peak = level
      end
    end
  end
  let cycle = cycle + 1
end
let peak_unselected_mv = peak*1000
echo "peak_unselected_mv = $&peak_unselected_mv"

* sleep from 10 ns after SLEEP rises to wake-up
let sleep_peak = -1
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran level max v(wwl$row) from=590n to=769n > /dev/null
  if level > sleep_peak
    let sleep_peak = level
  end
  meas tran level max v(rwl$row) from=590n to=769n > /dev/null
  if level > sleep_peak
    let sleep_peak = level
  end
end
let sleep_wl_peak_mv = sleep_peak*1000
echo "sleep_wl_peak_mv = $&sleep_wl_peak_mv"
meas tran vneg_max max v(vneg) > /dev/null
let vneg_lift_mv = (vneg_max - rail)*1000
echo "vneg_lift_mv = $&vneg_lift_mv"

* oxide: at every time point, the highest saved net over the lowest one. Every device of the
* bench has its terminals on these nets or on logic within VSS and VDD, so this bounds each gate
* and junction.
let highest = v(vdd)
let lowest = v(vneg)
foreach net vdda vneg_supply clk sleep rd wr wen pre_b clamp stren
  let x = v($net)
  let highest = (highest + x + abs(highest - x))/2
  let lowest = (lowest + x - abs(lowest - x))/2
end
foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set nets = ( wwl{$col} rwl{$col} wbl{$col} wblb{$col} rbl{$col} rsb{$col} wsb{$col} )
  set nets = ( $nets xwwl{$col}.wlb xwwl{$col}.ps xwwl{$col}.ns xrwl{$col}.wlb xrwl{$col}.ps xrwl{$col}.ns )
  set nets = ( $nets xwrite{$col}.db xwrite{$col}.wbl_n xwrite{$col}.wblb_n xwrite{$col}.wbl_s xwrite{$col}.wblb_s )
  set nets = ( $nets xcell7_{$col}.q xcell7_{$col}.qb xcell8_{$col}.q xcell8_{$col}.qb )
  foreach net $nets
    let x = v($net)
    let highest = (highest + x + abs(highest - x))/2
    let lowest = (lowest + x - abs(lowest - x))/2
  end
end
let spread = highest - lowest
let oxide_peak_v = vecmax(spread)
let oxide_peak_ns = vecmax((spread ge oxide_peak_v)*time)*1e9
let oxide_above_vdd_mv = (vecmax(highest) - supply)*1000
let oxide_below_vneg_mv = (rail - vecmin(lowest))*1000

* print, not echo: echo keeps six digits, and 1.980004 would read as 1.98
print oxide_peak_v oxide_peak_ns oxide_above_vdd_mv oxide_below_vneg_mv

* state checks: wordline codes are 1..16 for WWL0..15, 17..32 for RWL0..15, 0 for none, 99 for not checked;
* bitline code 1 for data 1, 0 for data 0, 2 for both at VSS; precharge code 2 for not checked;
* mode 0 awake, 1 asleep
* the samples 1.2 ns after the end of each write fall between wordline close and bitline release,
* and check the bitlines alone
compose times values 175n 201.2n 240n 275n 301.2n 340n 375n 440n 475n 540n 575n 581.2n 620n 675n 720n 760n 785n 840n 875n 940n
compose wl_code values 8 99 0 9 99 0 24 0 25 0 8 99 0 0 0 0 0 0 24 0
compose bl_code values 0 0 2 1 1 2 2 2 2 2 1 1 2 2 2 2 2 2 2 2
compose pre_code values 1 2 0 1 2 0 1 0 1 0 1 1 1 1 1 1 1 0 1 0
compose mode values 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 0 0 0 0
let errors = 0
let margin = 10
let sample = 0
while sample < length(times)
  let t = times[sample]
  let code = wl_code[sample]
  let data = bl_code[sample]
  if code < 99
    foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let index = $row
      meas tran level find v(wwl$row) at=$&t > /dev/null
      let m = off - level
      if code = index + 1
        let m = level - high
      end
      if m < 0
        let errors = errors + 1
        echo "wrong level on wwl$row at $&t s: $&level V"
      end
      if m < margin
        let margin = m
      end
      meas tran level find v(rwl$row) at=$&t > /dev/null
      let m = off - level
      if code = index + 17
        let m = level - high
      end
      if m < 0
        let errors = errors + 1
        echo "wrong level on rwl$row at $&t s: $&level V"
      end
      if m < margin
        let margin = m
      end
    end
  end
  foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level find v(wbl$col) at=$&t > /dev/null
    let m = low - level
    if data = 1
      let m = level - high
    end
    if m < 0
      let errors = errors + 1
      echo "wrong level on wbl$col at $&t s: $&level V"
    end
    if m < margin
      let margin = m
    end
    meas tran level find v(wblb$col) at=$&t > /dev/null
    let m = low - level
    if data = 0
      let m = level - high
    end
    if m < 0
      let errors = errors + 1
      echo "wrong level on wblb$col at $&t s: $&level V"
    end
    if m < margin
      let margin = m
    end
  end
  if pre_code[sample] < 2
    meas tran level find v(pre_b) at=$&t > /dev/null
    let m = low - level
    if pre_code[sample] = 1
      let m = level - high
    end
    if m < 0
      let errors = errors + 1
      echo "wrong level on pre_b at $&t s: $&level V"
    end
    if m < margin
      let margin = m
    end
  end
  meas tran level find v(clamp) at=$&t > /dev/null
  let m = low - level
  if mode[sample] = 1
    let m = level - high
  end
  if m < 0
    let errors = errors + 1
    echo "wrong level on clamp at $&t s: $&level V"
  end
  if m < margin
    let margin = m
  end
  meas tran level find v(stren) at=$&t > /dev/null
  let m = level - high
  if mode[sample] = 1
    let m = low - level
  end
  if m < 0
    let errors = errors + 1
    echo "wrong level on stren at $&t s: $&level V"
  end
  if m < margin
    let margin = m
  end
  let sample = sample + 1
end

* stored data: row 7 holds 0000 across the write of row 8 with inputs changed 1 ns after CLK,
* then FFFF from the write cut by sleep; row 8 holds FFFF
compose cell_times values 240n 340n 540n 640n 940n
compose row7_bit values 0 0 0 1 1
compose row8_bit values 0 1 1 1 1
let cell_errors = 0
let cell_split = 10
let sample = 0
while sample < length(cell_times)
  let t = cell_times[sample]
  foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level find xcell7_{$col}.q at=$&t > /dev/null
    meas tran level_b find xcell7_{$col}.qb at=$&t > /dev/null
    let m = level_b - level
    if row7_bit[sample] = 1
      let m = level - level_b
    end
    if m < 0
      let cell_errors = cell_errors + 1
      echo "wrong data in row 7 column $col at $&t s: $&level V"
    end
    if m < cell_split
      let cell_split = m
    end
    meas tran level find xcell8_{$col}.q at=$&t > /dev/null
    meas tran level_b find xcell8_{$col}.qb at=$&t > /dev/null
    let m = level_b - level
    if row8_bit[sample] = 1
      let m = level - level_b
    end
    if m < 0
      let cell_errors = cell_errors + 1
      echo "wrong data in row 8 column $col at $&t s: $&level V"
    end
    if m < cell_split
      let cell_split = m
    end
  end
  let sample = sample + 1
end
let check_margin_mv = margin*1000
let cell_split_mv = cell_split*1000
echo "errors = $&errors"
echo "check_margin_mv = $&check_margin_mv"
echo "cell_errors = $&cell_errors"
echo "cell_split_mv = $&cell_split_mv"

* periphery supply over two writes and two reads
meas tran supply_avg avg i(vdd) from=150n to=550n > /dev/null
let periphery_current_ua = -supply_avg*1e6
echo "periphery_current_ua = $&periphery_current_ua"
.endc
.end
