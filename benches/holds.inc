* each detector tracks its own dc input, so that the holds sit at the swing's peak and bottom
vpeak peak_source 0 dc {peak_level}
vbottom bottom_source 0 dc {bottom_level}
rpeak peak_source peak_in 100
rbottom bottom_source bottom_in 100
xpeak vdd 0 pd pd_b clr clr_b ib_pk peak_in vpk vpk peak_det
xbottom vdd 0 pd pd_b clr clr_b ib_bt bottom_in vbt vbt bottom_det
