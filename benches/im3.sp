* im3 bench: two-tone intermodulation at the regulated output
* ------------------------------------------------------------------
* im3.sp
* Two tones at 5.9 and 6.1 MHz, gain held and loop closed
* ------------------------------------------------------------------

.include spice/vga_chain.spice

.param vref  = 0.185
.param f1    = 5.9e6
.param f2    = 6.1e6
.param rsrc  = 1k
.param ramp  = 1u

* ------------------------------------------------------------------
* Channel with the stage gate drive taken from the bench
* ------------------------------------------------------------------
* Same blocks and wire loads as agc_channel. bias_gen's own VG and VGC
* stay on their wire loads, and the chain's VG and VGC follow the gate-drive
* law of the cancelling degeneration until bias_gen carries it:
*   VG  = VS - 0.1 V + 1.55 VCTRL, kept between VS - 0.1 V and VS + 0.6 V
*   VGC = VG + 0.5 V x T / 300.15 K, kept 0.15 V under VDD
* VS is the source voltage of an idle replica stage. The corners of the law
* are rounded over 20 mV.
.subckt im3_channel VDD VSS INP INN VREF IBIAS C0 C1 C2 DOUT OUTP OUTN VCM VCTRL
Xbias  VDD VSS IBIAS VCTRL VCM NB VG_BIAS VGC_BIAS IBPD IBEA IBDM bias_gen
Xchain VDD VSS INP INN OUTP OUTN VG VGC NB VCM vga_chain
Xdhpf  VSS OUTP OUTN DETP DETN VCM hpf
Xpeak  VDD VSS DETP DETN VREF IBPD VPK peak_det
Xerr   VDD VSS VPK VREF IBEA VCTRL error_amp
Xdemod VDD VSS DETP DETN C0 C1 C2 IBDM DOUT ask_demod

* gate-drive law
Xrep   VDD VSS VCM VCM REPP REPN VG VGC NB VCM vga_stage
Brise  RISE  VSS V = -0.1 + 1.55 * V(VCTRL, VSS)
Bfloor FLOOR VSS V = (V(RISE, VSS) - 0.1 + sqrt((V(RISE, VSS) + 0.1) * (V(RISE, VSS) + 0.1) + 4e-4)) / 2
Bvg    VG    VSS V = V(Xrep.SP, VSS) + (V(FLOOR, VSS) + 0.6 - sqrt((V(FLOOR, VSS) - 0.6) * (V(FLOOR, VSS) - 0.6) + 4e-4)) / 2
Blift  LIFT  VSS V = V(VG, VSS) + 0.5 * (temper + 273.15) / 300.15
Btop   TOP   VSS V = V(VDD, VSS) - 0.15
Bvgc   VGC   VSS V = (V(LIFT, VSS) + V(TOP, VSS) - sqrt((V(LIFT, VSS) - V(TOP, VSS)) * (V(LIFT, VSS) - V(TOP, VSS)) + 4e-4)) / 2

Xw_nb    NB       VSS cparasitic C=40f
Xw_vg    VG       VSS cparasitic C=40f
Xw_vgc   VGC      VSS cparasitic C=40f
Xw_vgb   VG_BIAS  VSS cparasitic C=40f
Xw_vgcb  VGC_BIAS VSS cparasitic C=40f
Xw_vcm   VCM      VSS cparasitic C=40f
Xw_vctrl VCTRL    VSS cparasitic C=15f
Xw_outp  OUTP     VSS cparasitic C=5f
Xw_outn  OUTN     VSS cparasitic C=5f
Xw_detp  DETP     VSS cparasitic C=5f
Xw_detn  DETN     VSS cparasitic C=5f
Xw_vpk   VPK      VSS cparasitic C=5f
Xw_ibpd  IBPD     VSS cparasitic C=10f
Xw_ibea  IBEA     VSS cparasitic C=10f
Xw_ibdm  IBDM     VSS cparasitic C=10f
.ends im3_channel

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

Xdut   vdd 0 inp inn vref ibias 0 0 vdd dout outp outn vcm vctrl im3_channel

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
