* pattern_top bench: one channel receiving the 32-bit pattern at code 111
* ------------------------------------------------------------------
* pattern_top.sp
* Single-leg pattern run at the highest threshold code
* ------------------------------------------------------------------

.include spice/vga_chain.spice
.include spice/agc_channel.spice
.include benches/channel_leg.spice
.include build/stim/channel_stimulus.spice

* the 2 mVpp leg of the channel bench alone, code 111
Vdd_a vdd_a 0 PWL(0 0 1u {vdd})
Xa vdd_a amp_a dif_a dout_a vctrl_a vdd_a vdd_a vdd_a channel_leg

.option method=gear reltol=1e-3 rshunt=1e12
.save v(dout_a) v(dif_a)

.control
tran 5n 82u 0 5n
set wr_singlescale
set wr_vecnames
wrdata pattern.txt v(dout_a) v(dif_a)
.endc
.end
