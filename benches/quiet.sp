Demodulator at the default code with no input
* ------------------------------------------------------------------
* quiet.sp
* ASK demodulator output with no carrier
* ------------------------------------------------------------------
.option method=gear reltol=1e-4

* supplies and references
vdd    VDD    0      PWL(0 0 1u {vdd})
ibias  VDD    IBIAS  PWL(0 0 1u 10u)
cibias IBIAS  0      1p
vctrl  VCTRL  0      {vdd/2}

* bias consumers other than the demodulator
xpd  IBPD IBPD 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1
xea  IBEA IBEA 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

xbias VDD 0 IBIAS VCTRL VCM NB VG VGC IBPD IBEA IBDM bias_gen

* stage 6 outputs at rest, Rd/2 each side
rs6p  VCM  S6P  20k
rs6n  VCM  S6N  20k

* detector coupling and demodulator at code 100
xdhpf 0 S6P S6N DETP DETN VCM hpf
xdem  VDD 0 DETP DETN 0 0 VDD IBDM DOUT ask_demod
xload DOUT_LOAD DOUT VDD 0 sg13g2_inv_1

* bench flag, 1 V while DOUT is above half the supply
bhigh HIGH 0 V = v(DOUT) > {vdd/2} ? 1 : 0

.control
save v(DOUT) v(HIGH)
tran 5n 20u 0 5n

* time spent high once the bias has settled
meas tran high_s integ v(HIGH) from=8u to=20u
let dout_high_ns = high_s * 1e9
meas tran dout_max max v(DOUT) from=8u to=20u
let dout_max_mv = dout_max * 1e3
echo "dout_max_mv = $&dout_max_mv"
echo "dout_high_ns = $&dout_high_ns"
.endc
.end
