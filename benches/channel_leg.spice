* ------------------------------------------------------------------
* channel_leg.spice
* Channel with its bench source and loads
* ------------------------------------------------------------------

.param vref = 0.185
.param fcar = 6e6
.param rsrc = 1k
.param cout = 50f

* carrier keyed by the envelope amp
.subckt channel_leg vdd amp dif dout vctrl c0 c1 c2 powered=0
Bsig   sig 0 V = v(amp) * sin(2 * 3.14159265358979 * fcar * time)
Xleg   vdd sig dif dout vctrl c0 c1 c2 channel_driven powered={powered}
.ends channel_leg

* driven by the differential source voltage sig; powered=1 holds the
* references at their values from the start, for a leg that starts from
* the operating point on a steady supply
.subckt channel_driven vdd sig dif dout vctrl c0 c1 c2 powered=0
Ibias  vdd ibias PWL(0 {powered * 10e-6} 1u 10u)
* pin and source capacitance of the reference; with a bare current source
* gear stops at ff_cold with a timestep too small at this node
Cibias ibias 0 1p
Vref   vref_src 0 PWL(0 {powered * vref} 1u {vref})
Rref   vref_src vref 10k
* the reference pin is decoupled on the board; bare, gear stops at the cold
* corners with a timestep too small at this node during power-up
Cvref  vref 0 10p

* source: 1 kOhm per side, common mode from the channel's VCM
Ep     sp vcm sig 0 0.5
En     sn vcm sig 0 -0.5
Rp     sp inp {rsrc}
Rn     sn inn {rsrc}

Xdut   vdd 0 inp inn vref ibias c0 c1 c2 dout outp outn vcm vctrl agc_channel

* loads
Cp     outp 0 {cout}
Cn     outn 0 {cout}
Xload  dout_load dout vdd 0 sg13g2_inv_1
Edif   dif 0 outp outn 1
.ends channel_driven
