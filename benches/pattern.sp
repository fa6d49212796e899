* pattern bench: one channel receiving the 32-bit pattern at 2 mVpp
* ------------------------------------------------------------------
* pattern.sp
* Single-leg pattern run for mismatch samples
* ------------------------------------------------------------------

.include spice/vga_chain.spice
.include spice/agc_channel.spice
.include benches/channel_leg.spice
.include build/stim/channel_stimulus.spice

* the 2 mVpp leg of the channel bench alone, code 100
Vdd_a vdd_a 0 PWL(0 0 1u {vdd})
Xa vdd_a amp_a dif_a dout_a vctrl_a 0 0 vdd_a channel_leg

.option method=gear reltol=1e-3 rshunt=1e12
.save v(dout_a) v(dif_a)

.control
tran 5n 82u 0 5n
set wr_singlescale
set wr_vecnames
wrdata pattern.txt v(dout_a) v(dif_a)
.endc
.end
