Chain gain at 6 MHz against VCTRL
* ------------------------------------------------------------------
* gain_law.sp
* Chain gain at 6 MHz over the VCTRL range
* ------------------------------------------------------------------
.include $ROOT/spice/vga_chain.spice
.option method=gear reltol=1e-4

* supplies and references
vdd    VDD    0      {vdd}
ibias  VDD    IBIAS  10u
vctrl  VCTRL  0      0

* bias consumers
xpd  IBPD IBPD 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1
xea  IBEA IBEA 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xdm  IBDM IBDM 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1

xbias VDD 0 IBIAS VCTRL VCM NB VG VGC IBPD IBEA IBDM bias_gen

* differential source from VCM through 1 kOhm a side
vsig  sig 0 DC 0 AC 1
esp   sp VCM sig 0 0.5
esn   sn VCM sig 0 -0.5
rinp  sp INP 1k
rinn  sn INN 1k

xchain VDD 0 INP INN OUTP OUTN VG VGC NB VCM vga_chain
cloadp OUTP 0 50f
cloadn OUTN 0 50f

.control
* gains for 2 and 200 mVpp into about 430 mVpp
let gain_2 = 46.6
let gain_200 = 6.7
let npts = 141
let vc = vector(npts)*0.01
let gain = vector(npts)*0
let ictl = vector(npts)*0
let top = npts
let k = 0
while k lt top
  let vk = vc[k]
  alter vctrl dc = $&vk
  op
  let ictl[k] = i(vctrl)
  if v(VDD) lt vk + 0.005
    let top = k
  end
  ac lin 1 6meg 6meg
  let gain[k] = db(v(OUTP)-v(OUTN))
  destroy
  destroy
  let k = k + 1
end

* operating points and where the floor and clamp act
let vctrl_2_mv = -1
let vctrl_200_mv = -1
let vctrl_floor_mv = -1
let vctrl_clamp_mv = -1
let k = 1
while k lt top
  let j = k - 1
  let g0 = gain[j]
  let g1 = gain[k]
  if (vctrl_200_mv lt 0) & (g1 ge gain_200)
    let vctrl_200_mv = 1000*(vc[j] + 0.01*(gain_200 - g0)/(g1 - g0))
  end
  if (vctrl_2_mv lt 0) & (g1 ge gain_2)
    let vctrl_2_mv = 1000*(vc[j] + 0.01*(gain_2 - g0)/(g1 - g0))
  end
  if (vctrl_floor_mv lt 0) & (ictl[k] lt 1e-7) & (ictl[j] ge 1e-7)
    let vctrl_floor_mv = 1000*vc[k]
    let gain_floor_db = g1
  end
  if (vctrl_clamp_mv lt 0) & (ictl[k] lt -1e-7) & (ictl[j] ge -1e-7)
    let vctrl_clamp_mv = 1000*vc[k]
    let gain_clamp_db = g1
  end
  let k = k + 1
end

* worst VCTRL current between the 200 and 2 mVpp points
let load_na = 0
let k = 0
while k lt top
  if (1000*vc[k] ge vctrl_200_mv - 20) & (1000*vc[k] le vctrl_2_mv + 20)
    if abs(ictl[k]) gt load_na/1e9
      let load_na = 1e9*abs(ictl[k])
    end
  end
  let k = k + 1
end
let slope_db_per_v = 1000*(gain_2 - gain_200)/(vctrl_2_mv - vctrl_200_mv)
let gain_max_db = vecmax(gain)
let k = 0
while k lt top
  let vk = vc[k]
  let gk = gain[k]
  let ik = 1e9*ictl[k]
  echo "sweep $&vk $&gk $&ik"
  let k = k + 1
end
echo "vctrl_200_mv = $&vctrl_200_mv"
echo "vctrl_2_mv = $&vctrl_2_mv"
echo "slope_db_per_v = $&slope_db_per_v"
echo "vctrl_floor_mv = $&vctrl_floor_mv"
echo "gain_floor_db = $&gain_floor_db"
echo "vctrl_clamp_mv = $&vctrl_clamp_mv"
echo "gain_clamp_db = $&gain_clamp_db"
echo "gain_max_db = $&gain_max_db"
echo "load_na = $&load_na"
.endc
.end
