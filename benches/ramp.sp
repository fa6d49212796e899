* ramp bench: 2 mVpp channel on 10 us and 100 us supply ramps
* ------------------------------------------------------------------
* ramp.sp
* Acquisition after slow supply ramps
* ------------------------------------------------------------------

.include spice/vga_chain.spice
.include spice/agc_channel.spice
.include benches/channel_leg.spice

* constant 2 mVpp carrier on both legs
Vamp amp 0 1m
Vdd_s vdd_s 0 PWL(0 0 10u {vdd})
Vdd_l vdd_l 0 PWL(0 0 100u {vdd})
Xs vdd_s amp dif_s dout_s vctrl_s 0 0 vdd_s channel_leg
Xl vdd_l amp dif_l dout_l vctrl_l 0 0 vdd_l channel_leg

.option method=gear reltol=1e-3 rshunt=1e12
.save v(dif_s) v(dif_l) v(vctrl_s) v(vctrl_l)

.control
tran 5n 250u 0 5n
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(dif_s) v(dif_l) v(vctrl_s) v(vctrl_l)
.endc
.end
