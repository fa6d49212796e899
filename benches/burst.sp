* burst bench: bursts into an idle receiver, step down at code 111
* ------------------------------------------------------------------
* burst.sp
* Idle-to-burst acquisition and top-code step down
* ------------------------------------------------------------------

.include spice/vga_chain.spice
.include spice/agc_channel.spice
.include benches/channel_leg.spice
.include build/stim/burst_stimulus.spice

* d, e: code 100, idle then 2 and 200 mVpp alternating bursts
* f: code 111, 200 mVpp stepping down to 100 mVpp
Vdd_d vdd_d 0 PWL(0 0 1u {vdd})
Vdd_e vdd_e 0 PWL(0 0 1u {vdd})
Vdd_f vdd_f 0 PWL(0 0 1u {vdd})
Xd vdd_d amp_d dif_d dout_d vctrl_d 0 0 vdd_d channel_leg
Xe vdd_e amp_e dif_e dout_e vctrl_e 0 0 vdd_e channel_leg
Xf vdd_f amp_f dif_f dout_f vctrl_f vdd_f vdd_f vdd_f channel_leg

.option method=gear reltol=1e-3 rshunt=1e12
.save v(dif_d) v(dif_e) v(dif_f) v(vctrl_d) v(vctrl_e) v(vctrl_f)

.control
tran 5n 100u 0 5n
set wr_singlescale
set wr_vecnames
wrdata burst.txt v(dif_d) v(dif_e) v(dif_f) v(vctrl_d) v(vctrl_e) v(vctrl_f)
.endc
.end
