* expect 3: xload
xsense vdd 0 rbl vref sae pre_b clamp q puca_sense
xload vdd 0 rbl_other vref sae pre_b clamp q_other puca_sense m=15
crbl_other rbl_other 0 750f
