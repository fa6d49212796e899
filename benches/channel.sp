* channel bench: three power-ups at 2, 20 and 200 mVpp
* ------------------------------------------------------------------
* channel.sp
* Whole channel: regulation, steps, ASK pattern, current
* ------------------------------------------------------------------

.include spice/vga_chain.spice
.include spice/agc_channel.spice
.include benches/channel_leg.spice
.include build/stim/channel_stimulus.spice

* code 100 on legs a and b, the top code 111 on leg c
Vdd_a vdd_a 0 PWL(0 0 1u {vdd})
Vdd_b vdd_b 0 PWL(0 0 1u {vdd})
Vdd_c vdd_c 0 PWL(0 0 1u {vdd})
Xa vdd_a amp_a dif_a dout_a vctrl_a 0 0 vdd_a channel_leg
Xb vdd_b amp_b dif_b dout_b vctrl_b 0 0 vdd_b channel_leg
Xc vdd_c amp_c dif_c dout_c vctrl_c vdd_c vdd_c vdd_c channel_leg

.option method=gear reltol=1e-3 rshunt=1e12
.save v(dif_a) v(dif_b) v(dif_c) v(dout_a) v(vctrl_a) v(vctrl_b) v(vctrl_c) i(vdd_a) i(vdd_b) i(vdd_c)

.control
tran 5n 185u 0 5n

* supply current, worst leg, while receiving the pattern
meas tran idd_a avg i(vdd_a) from=90u to=120u
meas tran idd_b avg i(vdd_b) from=90u to=120u
meas tran idd_c avg i(vdd_c) from=90u to=120u
let idd_a_ua = -idd_a * 1e6
let idd_b_ua = -idd_b * 1e6
let idd_c_ua = -idd_c * 1e6
let idd_ua = idd_a_ua
if idd_b_ua gt idd_ua
  let idd_ua = idd_b_ua
end
if idd_c_ua gt idd_ua
  let idd_ua = idd_c_ua
end
echo "idd_a_ua = $&idd_a_ua"
echo "idd_b_ua = $&idd_b_ua"
echo "idd_c_ua = $&idd_c_ua"
echo "idd_ua = $&idd_ua"
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(dif_a) v(dif_b) v(dif_c) v(dout_a) v(vctrl_a) v(vctrl_b) v(vctrl_c)
.endc
.end
