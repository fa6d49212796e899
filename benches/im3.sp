* im3 bench: two-tone intermodulation at the regulated output
* ------------------------------------------------------------------
* im3.sp
* Two tones at 5.9 and 6.1 MHz, three input levels
* ------------------------------------------------------------------

.include spice/vga_chain.spice
.include spice/agc_channel.spice

.param vref = 0.185
.param f1   = 5.9e6
.param f2   = 6.1e6
.param rsrc = 1k

* ------------------------------------------------------------------
* One channel per level; vpp is the composite peak-to-peak, each
* tone carries half of it
* ------------------------------------------------------------------
.subckt im3_leg vdd dif vpp=2m
Ibias  vdd ibias PWL(0 0 1u 10u)
* pin and source capacitance of the reference; with a bare current source
* gear stops at ff_cold with a timestep too small at this node
Cibias ibias 0 1p
Vref   vref_src 0 PWL(0 0 1u {vref})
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

Vdd_a vdd_a 0 PWL(0 0 1u {vdd})
Vdd_b vdd_b 0 PWL(0 0 1u {vdd})
Vdd_c vdd_c 0 PWL(0 0 1u {vdd})
Xa vdd_a dif_a im3_leg vpp=2m
Xb vdd_b dif_b im3_leg vpp=20m
Xc vdd_c dif_c im3_leg vpp=200m

.option method=gear reltol=1e-3 rshunt=1e12
.save v(dif_a) v(dif_b) v(dif_c)

.control
tran 5n 95u 0 5n
set wr_singlescale
set wr_vecnames
wrdata im3.txt v(dif_a) v(dif_b) v(dif_c)
.endc
.end
