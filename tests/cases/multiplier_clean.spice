* expect none
xsense vdd 0 rbl vref sae pre_b clamp q puca_sense
xm1 d g s b sky130_fd_pr__nfet_01v8 l=0.15 w=1 m=1
+ mult=1
xdrv vdd 0 vneg in wl puca_wldrv
xbuf a 0 0 vdd vdd x sky130_fd_sc_hd__buf_2 m=2
