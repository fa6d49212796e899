Start-up of the bias generator on fast and slow supply ramps
* ------------------------------------------------------------------
* bias.sp
* Bias core start-up and precharge on 1 us and 1 ms ramps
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

.control
save v(NBF) v(NBS) v(CTF) v(CTS)
tran 10n 1.03m 0 10n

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
.endc
.end
