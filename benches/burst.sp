* burst bench: bursts into an idle receiver at 2 and 200 mVpp
* ------------------------------------------------------------------
* burst.sp
* Idle-to-burst acquisition against the level before the idle
* ------------------------------------------------------------------

.include spice/vga_chain.spice
.include spice/agc_channel.spice
.include benches/channel_leg.spice
.include build/stim/burst_stimulus.spice

* code 100, bursts of 2 mVpp (d) and 200 mVpp (e)
Vdd_d vdd_d 0 PWL(0 0 1u {vdd})
Vdd_e vdd_e 0 PWL(0 0 1u {vdd})
Xd vdd_d amp_d dif_d dout_d vctrl_d 0 0 vdd_d channel_leg
Xe vdd_e amp_e dif_e dout_e vctrl_e 0 0 vdd_e channel_leg

.option method=gear reltol=1e-3 rshunt=1e12
.save v(dif_d) v(dif_e) v(vctrl_d) v(vctrl_e)

.control
tran 5n 160u 0 5n
set wr_singlescale
set wr_vecnames
wrdata burst.txt v(dif_d) v(dif_e) v(vctrl_d) v(vctrl_e)
.endc
.end
