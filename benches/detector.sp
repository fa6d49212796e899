Peak detector and error amplifier from the detector hpf
* ------------------------------------------------------------------
* detector.sp
* Detector floor, carrier gate and boost thresholds
* ------------------------------------------------------------------
* reltol 1e-4 because some ff_cold samples stop on a timestep too small at 1e-3
* Sparse in place of the configuration's KLU: with KLU ff_cold sample 4
* stopped on a timestep too small, and signoff reruns no deck (design
* note 7.20)
.option method=gear reltol=1e-4 rshunt=1e12 sparse

.param vref   = 0.185
.param fcar   = 6e6
.param rout   = 20k
.param vhold  = 0.7
.param tcar   = 15u
.param tfreeze = 20.5u
.param tgap   = 21u
.param tstep  = 28u
.param tup    = 34u
.param tover  = 36.5u
.param tend   = 39u

* supply and references
Vdd    vdd      0  PWL(0 0 1u {vdd})
Ibias  vdd      ibias  PWL(0 0 1u 10u)
Cibias ibias    0  10p
Vref   vref_src 0  PWL(0 0 1u {vref})
Rref   vref_src vref  10k

* bias generator with the loads of its other outputs
Xbias  vdd 0 ibias vctrl vcm nb vg vgc ibpd ibea ibdm bias_gen
Xnb    vdd nb 0 0 sg13_lv_nmos w=248u l=2u ng=124 m=1
Cvg    vg  0  100f
Cvgc   vgc 0  100f

* VCTRL held by the bench, so the error amplifier's current is read open loop.
* 0.7 V lies above the precharge onset and under the clamp at every corner,
* so neither of bias_gen's one-way sources adds to that current.
Vctrl  vctrl 0  {vhold}

* Stage 6 stand-in: 20 kOhm per side. The amplitude (differential peak)
* integrates VREF - VPK for 5 us, so the held peak sits at the regulated
* level at every corner and sample. Four zero bits follow, a 6 dB step down,
* a 6 dB step up from the regulated level, and a 10 dB over-level as from a
* clipped chain.
Cset   aset 0  1p
.ic v(aset)=0.3
Bset   0 aset  I = 2.5e-6 * (v(vref) - v(vpk)) * (time > {tcar}) * (time < {tfreeze})
Bamp   amp 0  V = v(aset) * (time > {tcar})
+                * (time < {tgap} ? 1 : (time < {tgap} + 4u ? 0 : (time < {tstep} ? 1 : (time < {tup} ? 0.5 : (time < {tover} ? 2 : 3.16)))))
Bsig   sig 0  V = v(amp) * sin(2 * 3.14159265358979 * fcar * time)
Ep     sp  vcm  sig 0  0.5
En     sn  vcm  sig 0 -0.5
Rp     sp  outp {rout}
Rn     sn  outn {rout}
Cp     outp 0  50f
Cn     outn 0  50f

* detector branch as in the channel
Xdhpf  0 outp outn detp detn vcm hpf
Xpeak  vdd 0 detp detn vref ibpd vpk peak_det
Xdemod vdd 0 detp detn vdd 0 0 ibdm dout ask_demod
Cdout  dout 0  5f

* error amplifier input lifted by VX to find its zero-current point
Vx     vpkx vpk  PWL(0 0 8u 0 14u 0.3 14.5u 0)
Xerr   vdd 0 vpkx vref ibea vctrl error_amp

.save v(vpk) v(vref) v(vpkx) v(amp) i(vctrl)

.control
tran 5n 39u 0 5n

* no carrier: the post finds the error amplifier's input at which the
* boost stops and the output current crosses zero as VX lifts it
meas tran vpk_idle  avg v(vpk)     from=6u  to=8u
meas tran vref_idle avg v(vref)    from=6u  to=8u
meas tran iup_idle  avg i(vctrl)   from=6u  to=8u
let idle_gap_mv = 1000 * (vref_idle - vpk_idle)
set wr_singlescale
set wr_vecnames
wrdata detector.txt v(vpk) v(vpkx) i(vctrl)

* droop over four zero bits
meas tran vpk_gap0 find v(vpk) at=21.2u
meas tran vpk_gap1 find v(vpk) at=25u
let droop_mv_us = 1000 * (vpk_gap0 - vpk_gap1) / 3.8

* carrier gate on a 6 dB step down
meas tran vpk_reg  avg v(vpk)  from=26.5u to=28u
meas tran amp_reg  avg v(amp)  from=26.5u to=28u
let reg_mvpp = 2000 * amp_reg
let fell = (time gt 28u) * (v(vpk) lt 0.75 * vpk_reg)
let gate_us = 1e6 * (vecmin(time + 1 - fell) - 28u)
let gate_open = gate_us lt 3
meas tran vpk_step avg v(vpk)  from=32u to=34u
let step_ratio = vpk_step / vpk_reg

* upward current after the step, boosted or linear
meas tran iup_step max i(vctrl) from=28.3u to=34u
let boost_step = iup_step gt 150n

* downward current on a 6 dB step up and on a 10 dB over-level
meas tran vpk_up   max v(vpk)     from=34u to=36.5u
meas tran idown_up min i(vctrl)   from=34u to=36.5u
meas tran vpk_over avg v(vpk)     from=38u to=39u
meas tran idown    min i(vctrl)   from=36.5u to=39u

let vpk_idle_mv = 1000 * vpk_idle
let vpk_reg_mv = 1000 * vpk_reg
let iup_idle_na = 1e9 * iup_idle
let iup_step_na = 1e9 * iup_step
let idown_na = -1e9 * idown
let idown_up_na = -1e9 * idown_up
let vpk_up_mv = 1000 * vpk_up
let vpk_over_mv = 1000 * vpk_over
echo "vpk_idle_mv = $&vpk_idle_mv"
echo "idle_gap_mv = $&idle_gap_mv"
echo "iup_idle_na = $&iup_idle_na"
echo "reg_mvpp = $&reg_mvpp"
echo "vpk_reg_mv = $&vpk_reg_mv"
echo "droop_mv_us = $&droop_mv_us"
echo "step_ratio = $&step_ratio"
echo "gate_us = $&gate_us"
echo "gate_open = $&gate_open"
echo "iup_step_na = $&iup_step_na"
echo "boost_step = $&boost_step"
echo "vpk_up_mv = $&vpk_up_mv"
echo "idown_up_na = $&idown_up_na"
echo "vpk_over_mv = $&vpk_over_mv"
echo "idown_na = $&idown_na"
.endc
.end
