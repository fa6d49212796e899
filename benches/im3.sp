* im3 bench: two-tone intermodulation at the regulated output
* ------------------------------------------------------------------
* im3.sp
* Two tones at 5.9 and 6.1 MHz, gain held and loop closed
* ------------------------------------------------------------------

.include spice/vga_chain.spice
.include spice/agc_channel.spice

.param vref  = 0.185
.param f1    = 5.9e6
.param f2    = 6.1e6
.param rsrc  = 1k
.param ramp  = 1u

* ------------------------------------------------------------------
* One channel per level; vpp is the composite peak-to-peak, each
* tone carries half of it
* ------------------------------------------------------------------
.subckt im3_leg vdd dif vctrl vpp=2m
Ibias  vdd ibias PWL(0 0 {ramp} 10u)
* pin and source capacitance of the reference; with a bare current source
* gear stops at ff_cold with a timestep too small at this node
Cibias ibias 0 1p
Vref   vref_src 0 PWL(0 0 {ramp} {vref})
Rref   vref_src vref 10k

Bsig   sig 0 V = {vpp / 4} * (sin(2 * 3.14159265358979 * f1 * time) + sin(2 * 3.14159265358979 * f2 * time))
Ep     sp vcm sig 0 0.5
En     sn vcm sig 0 -0.5
Rp     sp inp {rsrc}
Rn     sn inn {rsrc}

Xdut   vdd 0 inp inn vref ibias 0 0 vdd dout outp outn vcm vctrl agc_channel

Cp     outp 0 50f
Cn     outn 0 50f
Xload  dout_load dout vdd 0 sg13g2_inv_1
Edif   dif 0 outp outn 1
.ends im3_leg

Vdd_a vdd_a 0 PWL(0 0 {ramp} {vdd})
Vdd_b vdd_b 0 PWL(0 0 {ramp} {vdd})
Vdd_c vdd_c 0 PWL(0 0 {ramp} {vdd})
Xa vdd_a dif_a vctrl_a im3_leg vpp=2m
Xb vdd_b dif_b vctrl_b im3_leg vpp=20m
Xc vdd_c dif_c vctrl_c im3_leg vpp=200m

* ------------------------------------------------------------------
* Gain hold on the control pins
* ------------------------------------------------------------------
* Open (1 TOhm) while the loop settles, then 1 Ohm to a source at the
* settled VCTRL for the second transient.
Vhold_a hold_a 0 0
Vhold_b hold_b 0 0
Vhold_c hold_c 0 0
Rhold_a hold_a vctrl_a 1T
Rhold_b hold_b vctrl_b 1T
Rhold_c hold_c vctrl_c 1T

.option method=gear reltol=1e-3 rshunt=1e12
.save v(dif_a) v(dif_b) v(dif_c) v(vctrl_a) v(vctrl_b) v(vctrl_c)

.control
set wr_singlescale
set wr_vecnames

* loop closed: settle, then the loop-closed record
tran 5n 70u 0 5n
meas tran vctrl_a_v avg v(vctrl_a) from=60u to=70u
meas tran vctrl_b_v avg v(vctrl_b) from=60u to=70u
meas tran vctrl_c_v avg v(vctrl_c) from=60u to=70u
wrdata im3_loop.txt v(dif_a) v(dif_b) v(dif_c) v(vctrl_a) v(vctrl_b) v(vctrl_c)
alter vhold_a dc = vctrl_a_v
alter vhold_b dc = vctrl_b_v
alter vhold_c dc = vctrl_c_v
alter rhold_a = 1
alter rhold_b = 1
alter rhold_c = 1

* gain held at the settled VCTRL
tran 5n 35u 0 5n
wrdata im3.txt v(dif_a) v(dif_b) v(dif_c) v(vctrl_a) v(vctrl_b) v(vctrl_c)
.endc
.end
