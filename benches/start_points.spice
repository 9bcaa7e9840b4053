* Starting control voltages for 75 MHz (hi 0) and 300 MHz (hi 1), from quad
* runs of the extracted core at each corner and range.
* Only the supply, the temperature and hi reach a deck, and three corners
* share 1.62 V, so the process is read from the kit's own oxide parameter
* (ss 4.3 nm, tt 4.148 nm, ff 4.0 nm). temper is not allowed in a .param, so
* the source below picks the point at the operating point. Any other corner
* starts from the typical point.
.param proc = {sw_tox_lv_corner > 4.2e-9 ? 1 : (sw_tox_lv_corner < 4.1e-9 ? -1 : 0)}
.param vstart_tt = {hi > 0.5 ? 0.5063 : 0.4675}
.param vstart_ss_cold = {hi > 0.5 ? 0.5656 : 0.5416}
.param vstart_ss_hot = {hi > 0.5 ? 0.5595 : 0.5185}
.param vstart_ff_hot = {hi > 0.5 ? 0.456 : 0.4027}
.param vstart_ff_hot_low_vdd = {hi > 0.5 ? 0.4572 : 0.4031}

bstart vstart 0 v={proc > 0.5 ? (temper < 0 ? vstart_ss_cold : vstart_ss_hot)
+ : (proc < -0.5 ? (vdd < 1.8 ? vstart_ff_hot_low_vdd : vstart_ff_hot) : vstart_tt)}
rstart vstart 0 1meg
btemp tsense 0 v=temper
rtemp tsense 0 1meg
