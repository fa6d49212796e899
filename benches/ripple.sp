* ripple bench: the 2 mVpp pattern with 10 mVpp of ripple on the supply
* ------------------------------------------------------------------
* ripple.sp
* Pattern at 2 mVpp with supply ripple
* ------------------------------------------------------------------

.include spice/vga_chain.spice
.include spice/agc_channel.spice
.include benches/channel_leg.spice
.include build/stim/channel_stimulus.spice

.param fripple = 100k

* the 2 mVpp leg of the channel bench, its supply rippled from the start
Vdd_a  vdd_r 0 PWL(0 0 1u {vdd})
Vrip   vdd_a vdd_r SIN(0 5m {fripple})
Xa vdd_a amp_a dif_a dout_a vctrl_a 0 0 vdd_a channel_leg

.option method=gear reltol=1e-3 rshunt=1e12
.save v(dout_a) v(dif_a) v(vdd_a)

.control
tran 5n 82u 0 5n
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(dout_a) v(dif_a) v(vdd_a)
.endc
.end
