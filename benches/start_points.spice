* Starting control voltages for 75 MHz (hi 0) and 300 MHz (hi 1), from quad
* runs of the extracted core at each corner and range.
* Only the supply, the temperature and hi reach a deck, and three corners
* share 1.62 V, so the process is read from the kit's own oxide parameter
* (ss 4.3 nm, tt 4.148 nm, ff 4.0 nm). temper is not allowed in a .param, so
* a source picks the point at the operating point. Any other corner starts
* from the typical point. sf and fs keep the typical oxide, so they read as tt
* at every supply and temperature, and each bench that uses these points
* searches or steps from there.
.param proc = {sw_tox_lv_corner > 4.2e-9 ? 1 : (sw_tox_lv_corner < 4.1e-9 ? -1 : 0)}
.param vstart_tt = {hi > 0.5 ? 0.5063 : 0.4675}
.param vstart_ss_cold = {hi > 0.5 ? 0.5656 : 0.5416}
.param vstart_ss_hot = {hi > 0.5 ? 0.5595 : 0.5185}
.param vstart_ff_hot = {hi > 0.5 ? 0.456 : 0.4027}
.param vstart_ff_hot_low_vdd = {hi > 0.5 ? 0.4572 : 0.4031}

* A corner's value from a table of five, in the lock's order
.func by_corner(tt, ss_cold, ss_hot, ff_hot, ff_hot_low_vdd) {proc > 0.5 ? (temper < 0 ? ss_cold : ss_hot)
+ : (proc < -0.5 ? (vdd < 1.8 ? ff_hot_low_vdd : ff_hot) : tt)}

bstart vstart 0 v={by_corner(vstart_tt, vstart_ss_cold, vstart_ss_hot, vstart_ff_hot, vstart_ff_hot_low_vdd)}
rstart vstart 0 1meg
btemp tsense 0 v=temper
rtemp tsense 0 1meg
