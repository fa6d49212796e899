Start-up of the bias generator on fast and slow supply ramps
* ------------------------------------------------------------------
* bias.sp
* Bias start-up, precharge and idle tail margins
* ------------------------------------------------------------------
.option method=gear reltol=1e-4
.param tfast=1u tslow=1m

* ramped supplies, reference current ramped in 1 us on both
vfast  VDDF  0     pwl(0 0 {tfast} {vdd})
vslow  VDDS  0     pwl(0 0 {tslow} {vdd})
ibf    VDDF  IBF   pwl(0 0 1u 10u)
ibs    VDDS  IBS   pwl(0 0 1u 10u)
cibf   IBF   0     1p
cibs   IBS   0     1p

* fast ramp copy with its loads
xbf    VDDF 0 IBF CTF VCMF NBF VGF VGCF PDF EAF DMF bias_gen
ctf    CTF   0    10p
xnbf   VDDF NBF 0 0 sg13_lv_nmos w=248u l=2u ng=124 m=1
xpdf   PDF PDF 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1
xeaf   EAF EAF 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xdmf   DMF DMF 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1

* slow ramp copy with its loads
xbs    VDDS 0 IBS CTS VCMS NBS VGS VGCS PDS EAS DMS bias_gen
cts    CTS   0    10p
xnbs   VDDS NBS 0 0 sg13_lv_nmos w=248u l=2u ng=124 m=1
xpds   PDS PDS 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1
xeas   EAS EAS 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xdms   DMS DMS 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1

* idle copy on the fast ramp, with the cells that carry its bias currents
* and no signal. The detector inputs sit on VCM, as the detector hpf's shunt
* resistors hold them at DC, and the error amplifier closes VCTRL.
ibi    VDDF  IBI   pwl(0 0 1u 10u)
cibi   IBI   0     1p
vri    VRS   0     pwl(0 0 1u 0.185)
rri    VRS   VRI   10k
cri    VRI   0     10p
xbi    VDDF 0 IBI CTI VCMI NBI VGI VGCI PDI EAI DMI bias_gen
xnbi   VDDF NBI 0 0 sg13_lv_nmos w=248u l=2u ng=124 m=1
cvgi   VGI   0    100f
cvgci  VGCI  0    100f
xpki   VDDF 0 VCMI VCMI VRI PDI VPKI peak_det
xeai   VDDF 0 VPKI VRI EAI CTI error_amp
xdmi   VDDF 0 VCMI VCMI 0 0 VDDF DMI DOUTI ask_demod
cdi    DOUTI 0    5f

.control
save v(NBF) v(NBS) v(CTF) v(CTS) v(CTI)
* a 100 ns step limit: truncation-error control sets the step wherever a
* copy moves, and the 1 ms slow ramp needs no finer grid (design note 5.12)
tran 10n 1.03m 0 100n

* NB window and fast against slow
let window_us = 30
let nb_min = 0.25
let nb_max = 0.5
let nbf_end = v(NBF)[length(v(NBF))-1]
let nbs_end = v(NBS)[length(v(NBS))-1]
let nb_final_mv = 1000*nbf_end
let nb_mismatch_mv = 1000*abs(nbf_end - nbs_end)

* settling after each ramp end, 2 % band on NB
let outf = (abs(v(NBF)-nbf_end) gt 0.02*nbf_end) * time
let outs = (abs(v(NBS)-nbs_end) gt 0.02*nbs_end) * time
let fast_us = 1e6*vecmax(outf) - 1
let slow_us = 1e6*vecmax(outs) - 1000
if fast_us lt 0
  let fast_us = 0
end
if slow_us lt 0
  let slow_us = 0
end

* a core stuck at zero or in another state counts as the whole window
if (nbf_end lt nb_min) | (nbf_end gt nb_max) | (nbs_end lt nb_min) | (nbs_end gt nb_max)
  let fast_us = window_us
  let slow_us = window_us
end
if nb_mismatch_mv gt 5
  let fast_us = window_us
  let slow_us = window_us
end
let startup_us = fast_us
if slow_us gt fast_us
  let startup_us = slow_us
end

* precharge: VCTRL within 10 mV of its level 20 us after the ramp
meas tran vcf find v(CTF) at=21u
meas tran vcs find v(CTS) at=1.02m
let vctrl_fast_mv = 1000*vcf
let vctrl_slow_mv = 1000*vcs
let vctrl_mismatch_mv = abs(vctrl_fast_mv - vctrl_slow_mv)
let reachf = (time gt 1u) * (v(CTF) gt vcf - 0.01)
let reachs = (time gt 1m) * (v(CTS) gt vcs - 0.01)
let precharge_fast_us = 1e6*vecmin(reachf*time + (1 - reachf)) - 1
let precharge_slow_us = 1e6*vecmin(reachs*time + (1 - reachs)) - 1000

echo "nb_final_mv = $&nb_final_mv"
echo "nb_mismatch_mv = $&nb_mismatch_mv"
echo "startup_fast_us = $&fast_us"
echo "startup_slow_us = $&slow_us"
echo "startup_us = $&startup_us"
echo "vctrl_fast_mv = $&vctrl_fast_mv"
echo "vctrl_slow_mv = $&vctrl_slow_mv"
echo "vctrl_mismatch_mv = $&vctrl_mismatch_mv"
echo "precharge_fast_us = $&precharge_fast_us"
echo "precharge_slow_us = $&precharge_slow_us"

* Idle margins vds - vdsat at the end of the run, each tail and fixed current
* source of the idle copy. Left out on purpose: comparator loads whose drains
* rest at a rail by function (the demodulator's threshold sinks on CP, the
* precharge onset source M47, GX, EN and POR in peak_det), switches and
* sinks that are off with no signal (MDI), and the mirrors that carry the
* converter's output current (M21, M22, M36, M38, M40).
let tail_margin_mv = 1e4
set tail_device = none

let bias_gen_margin_mv = 1e4
foreach dev n.xbi.xm4.nsg13_lv_pmos n.xbi.xm9.nsg13_lv_nmos n.xbi.xm11.nsg13_lv_pmos n.xbi.xm12.nsg13_lv_pmos n.xbi.xm13.nsg13_lv_pmos n.xbi.xm14.nsg13_lv_pmos n.xbi.xm17.nsg13_lv_nmos n.xbi.xm19.nsg13_lv_nmos n.xbi.xm44.nsg13_lv_pmos n.xbi.xm48.nsg13_lv_nmos n.xbi.xm52.nsg13_lv_pmos n.xbi.xm53.nsg13_lv_pmos
  let margin = 1000 * (@{$dev}[vds] - @{$dev}[vdss])
  if margin lt bias_gen_margin_mv
    let bias_gen_margin_mv = margin
  end
  if margin lt tail_margin_mv
    let tail_margin_mv = margin
    set tail_device = $dev
  end
end

let peak_det_margin_mv = 1e4
foreach dev n.xpki.xmbp.nsg13_lv_nmos n.xpki.xmta1.nsg13_lv_nmos n.xpki.xmta2.nsg13_lv_nmos n.xpki.xmtb1.nsg13_lv_nmos n.xpki.xmtb2.nsg13_lv_nmos n.xpki.xmrta.nsg13_lv_nmos n.xpki.xmrtb.nsg13_lv_nmos n.xpki.xmiga.nsg13_lv_nmos n.xpki.xmigb.nsg13_lv_nmos n.xpki.xmfb.nsg13_lv_pmos n.xpki.xmot.nsg13_lv_pmos n.xpki.xmps.nsg13_lv_pmos
  let margin = 1000 * (@{$dev}[vds] - @{$dev}[vdss])
  if margin lt peak_det_margin_mv
    let peak_det_margin_mv = margin
  end
  if margin lt tail_margin_mv
    let tail_margin_mv = margin
    set tail_device = $dev
  end
end

let error_amp_margin_mv = 1e4
foreach dev n.xeai.xmb1.nsg13_lv_nmos n.xeai.xmt.nsg13_lv_pmos n.xeai.xmut.nsg13_lv_pmos n.xeai.xmdt.nsg13_lv_pmos n.xeai.xmui.nsg13_lv_nmos
  let margin = 1000 * (@{$dev}[vds] - @{$dev}[vdss])
  if margin lt error_amp_margin_mv
    let error_amp_margin_mv = margin
  end
  if margin lt tail_margin_mv
    let tail_margin_mv = margin
    set tail_device = $dev
  end
end

let ask_demod_margin_mv = 1e4
foreach dev n.xdmi.xm3.nsg13_lv_nmos n.xdmi.xm4.nsg13_lv_nmos
  let margin = 1000 * (@{$dev}[vds] - @{$dev}[vdss])
  if margin lt ask_demod_margin_mv
    let ask_demod_margin_mv = margin
  end
  if margin lt tail_margin_mv
    let tail_margin_mv = margin
    set tail_device = $dev
  end
end

let converter_tail_margin_mv = 1000 * (@n.xbi.xm19.nsg13_lv_nmos[vds] - @n.xbi.xm19.nsg13_lv_nmos[vdss])
let vctrl_idle_mv = 1000 * v(CTI)[length(v(CTI))-1]

echo "vctrl_idle_mv = $&vctrl_idle_mv"
echo "converter_tail_margin_mv = $&converter_tail_margin_mv"
echo "bias_gen_margin_mv = $&bias_gen_margin_mv"
echo "peak_det_margin_mv = $&peak_det_margin_mv"
echo "error_amp_margin_mv = $&error_amp_margin_mv"
echo "ask_demod_margin_mv = $&ask_demod_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "worst tail margin at $tail_device"
.endc
.end
