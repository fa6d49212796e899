Power-up of the gain loop on slow supply ramps
* ------------------------------------------------------------------
* powerup.sp
* VCTRL precharge and hold clear on 10 us and 100 us ramps
* ------------------------------------------------------------------
.option method=gear reltol=1e-4
.param vref=0.185

* one loop per ramp, no input signal
.subckt powerup_leg vdd vctrl
Ibias  vdd ibias PWL(0 0 1u 10u)
Cibias ibias 0 1p
Vref   vref_src 0 PWL(0 0 1u {vref})
Rref   vref_src vref 10k

Xbias  vdd 0 ibias vctrl vcm nb vg vgc ibpd ibea ibdm bias_gen
Xdhpf  0 vcm vcm detp detn vcm hpf
Xpeak  vdd 0 detp detn vref ibpd vpk peak_det
Xerr   vdd 0 vpk vref ibea vctrl error_amp

* six VGA stages: tails on NB, triode gates on VG and VGC, CMFB gates on VCM
Xtails vdd nb 0 0 sg13_lv_nmos w=248u l=2u ng=124 m=1
Cvg    vg  0 0.45p
Cvgc   vgc 0 0.45p
Cvcm   vcm 0 0.3p
Xdm    ibdm ibdm 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1

* wire loads as in the channel
Xw_nb    nb    0 cparasitic C=40f
Xw_vg    vg    0 cparasitic C=40f
Xw_vgc   vgc   0 cparasitic C=40f
Xw_vcm   vcm   0 cparasitic C=40f
Xw_vctrl vctrl 0 cparasitic C=15f
Xw_vpk   vpk   0 cparasitic C=5f
Xw_ibpd  ibpd  0 cparasitic C=10f
Xw_ibea  ibea  0 cparasitic C=10f
.ends powerup_leg

Vdd_a vdd_a 0 PWL(0 0 10u {vdd})
Vdd_b vdd_b 0 PWL(0 0 100u {vdd})
Xa vdd_a vctrl_a powerup_leg
Xb vdd_b vctrl_b powerup_leg

.control
save v(vdd_a) v(vdd_b) v(vctrl_a) v(vctrl_b) v(xa.xpeak.hold) v(xb.xpeak.hold) v(xa.xbias.fy) v(xb.xbias.fy)
tran 10n 115u 0 20n

* hold node at the end of each ramp
meas tran hold_a_v find v(xa.xpeak.hold) at=10u
meas tran hold_b_v find v(xb.xpeak.hold) at=100u
let hold_10_mv = 1000*hold_a_v
let hold_100_mv = 1000*hold_b_v

* precharge release and VCTRL there, from the waveforms
set wr_singlescale
set wr_vecnames
wrdata powerup.txt v(vdd_a) v(vdd_b) v(vctrl_a) v(vctrl_b) v(xa.xbias.fy) v(xb.xbias.fy)

* VCTRL 5 us after each ramp
meas tran va5 find v(vctrl_a) at=15u
meas tran vb5 find v(vctrl_b) at=105u
let vctrl_5_10_mv = 1000*va5
let vctrl_5_100_mv = 1000*vb5

echo "hold_10_mv = $&hold_10_mv"
echo "hold_100_mv = $&hold_100_mv"
echo "vctrl_5_10_mv = $&vctrl_5_10_mv"
echo "vctrl_5_100_mv = $&vctrl_5_100_mv"
.endc
.end
