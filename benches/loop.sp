* loop bench: settled control voltage at 2 and 200 mVpp
* ------------------------------------------------------------------
* loop.sp
* Short two-leg run that a dead loop fails
* ------------------------------------------------------------------

.include spice/vga_chain.spice
.include spice/agc_channel.spice
.include benches/channel_leg.spice

* constant carriers, code 100
Vamp_lo amp_lo 0 1m
Vamp_hi amp_hi 0 100m
Vdd_lo vdd_lo 0 PWL(0 0 1u {vdd})
Vdd_hi vdd_hi 0 PWL(0 0 1u {vdd})
Xlo vdd_lo amp_lo dif_lo dout_lo vctrl_lo 0 0 vdd_lo channel_leg
Xhi vdd_hi amp_hi dif_hi dout_hi vctrl_hi 0 0 vdd_hi channel_leg

.option method=gear reltol=1e-3 rshunt=1e12
.save v(vctrl_lo) v(vctrl_hi)

.control
tran 5n 60u 0 5n
meas tran vctrl_lo_v avg v(vctrl_lo) from=55u to=60u
meas tran vctrl_hi_v avg v(vctrl_hi) from=55u to=60u
let vctrl_span_mv = (vctrl_lo_v - vctrl_hi_v) * 1e3
echo "vctrl_span_mv = $&vctrl_span_mv"
.endc
.end
