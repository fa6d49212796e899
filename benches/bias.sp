Start-up of the bias generator on fast and slow supply ramps
* ------------------------------------------------------------------
* bias.sp
* Bias core start-up on 1 us and 1 ms ramps
* ------------------------------------------------------------------
.option method=gear reltol=1e-4
.param tfast=1u tslow=1m

* ramped supplies
vfast  VDDF  0  pwl(0 0 {tfast} {vdd})
vslow  VDDS  0  pwl(0 0 {tslow} {vdd})

* fast ramp copy with its loads
ibf    VDDF  IBF  10u
xbf    VDDF 0 IBF CTF VCMF NBF VGF VGCF PDF EAF DMF bias_gen
ctf    CTF   0    10p
xnbf   VDDF NBF 0 0 sg13_lv_nmos w=248u l=2u ng=124 m=1
xpdf   PDF PDF 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1
xeaf   EAF EAF 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xdmf   DMF DMF 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1

* slow ramp copy with its loads
ibs    VDDS  IBS  10u
xbs    VDDS 0 IBS CTS VCMS NBS VGS VGCS PDS EAS DMS bias_gen
cts    CTS   0    10p
xnbs   VDDS NBS 0 0 sg13_lv_nmos w=248u l=2u ng=124 m=1
xpds   PDS PDS 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1
xeas   EAS EAS 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xdms   DMS DMS 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1

.control
save v(NBF) v(NBS)
tran 10n 1.03m 0 200n

* settling time after each ramp end, 2 % band on NB
let nbf_end = v(NBF)[length(v(NBF))-1]
let nbs_end = v(NBS)[length(v(NBS))-1]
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

* a core that never left zero current counts as the whole window
if nbf_end lt 0.15
  let fast_us = 1000
end
if nbs_end lt 0.15
  let slow_us = 1000
end
let startup_us = fast_us
if slow_us gt fast_us
  let startup_us = slow_us
end
let nb_final_mv = 1000*nbf_end
echo "nb_final_mv = $&nb_final_mv"
echo "startup_fast_us = $&fast_us"
echo "startup_slow_us = $&slow_us"
echo "startup_us = $&startup_us"
.endc
.end
