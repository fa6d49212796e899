Third-order term of one VGA stage along the gate-drive law
* ------------------------------------------------------------------
* a3_sweep.sp
* One-stage a3/a1 with and without the cancelling pair
* ------------------------------------------------------------------
.option method=gear reltol=1e-4

* ------------------------------------------------------------------
* Bias as in the channel
* ------------------------------------------------------------------
vdd    vdd    0      {vdd}
ibias  vdd    ibias  10u
vctrl  vctrl  0      {vdd}
xpd    ibpd ibpd 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1
xea    ibea ibea 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xdm    ibdm ibdm 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1
xbias  vdd 0 ibias vctrl vcm nb vg_bias vgc_bias ibpd ibea ibdm bias_gen

* ------------------------------------------------------------------
* Stage under test, loaded by the next stage
* ------------------------------------------------------------------
vg     vg     0      0.5
vgc    vgc    0      1.0
vx     x      0      0
ep     inp    vcm    x 0  0.5
en     inn    vcm    x 0 -0.5
xdut   vdd 0 inp inn outp outn vg vgc nb vcm vga_stage
xload  vdd 0 outp outn loadp loadn vg vgc nb vcm vga_stage

* die temperature in kelvin, for the law below
btemp  kelvin 0      v = temper + 273.15
rtemp  kelvin 0      1meg

.control
* loop state must live in the const plot, which destroy all keeps
op
let source_op = v(xdut.sp)
let supply_op = v(vdd)
let kelvin_op = v(kelvin)
set source_v = "$&source_op"
set supply_v = "$&supply_op"
set kelvin_v = "$&kelvin_op"
destroy all
setplot const
let source = $source_v
let vsup   = $supply_v
let kelvin = $kelvin_v

* Stage gains of the first circuit at its settled VCTRL for 2, 20 and
* 200 mVpp in the channel bench, at tt and at ff_cold. The slow corners
* reuse the tt set.
compose target values 2.69 2.04 1.47
if vsup > 1.25
  compose target values 2.83 2.26 1.70
end

* Gate-drive law: VG runs from 0.1 V below the stage's source voltage to
* 0.6 V above it, and VGC = VG + shift, held 0.15 V under VDD (soft
* corner). The shift is proportional to absolute temperature, 0.5 V at
* 27 C, because the pair's compression and M5's expansion both grow as
* the thermal voltage falls.
let off_low  = -0.1
let off_high = 0.6
let shift    = 0.5 * kelvin / 300.15
let ceiling  = vsup - 0.15

let a1_with  = vector(3)
let r3_with  = vector(3)
let vg_with  = vector(3)
let vgc_with = vector(3)
let a1_none  = vector(3)
let r3_none  = vector(3)
let vg_none  = vector(3)
let a1_fit   = 0
let a3_fit   = 0
let gate     = 0
let cgate    = 0
let a1_floor = 0

* variant 0 keeps the pair on the law, variant 1 holds its gates at VSS
let variant = 0
while variant < 2
  let point = 0
  while point < 3
    let low  = off_low
    let high = off_high
    let step = 0
    while step < 16
      let off  = (low + high) / 2
      let gate = source + off
      let cgate = 0
      if variant = 0
        let lift  = gate + shift
        let cgate = (lift + ceiling - sqrt((lift - ceiling) * (lift - ceiling) + 9e-4)) / 2
      end
      alter vg  dc = gate
      alter vgc dc = cgate
      dc vx -0.06 0.06 0.002

      * least squares of y = a1 x + a3 x^3 on the odd part of the sweep
      let xs   = v(x)
      let ys   = v(outp) - v(outn)
      let m2   = mean(xs * xs)
      let m4   = mean(xs * xs * xs * xs)
      let m6   = mean(xs * xs * xs * xs * xs * xs)
      let mxy  = mean(xs * ys)
      let mx3y = mean(xs * xs * xs * ys)
      let det  = m2 * m6 - m4 * m4
      let a1_fit = (m6 * mxy - m4 * mx3y) / det
      let a3_fit = (m2 * mx3y - m4 * mxy) / det
      destroy all

      if a1_fit > target[point]
        let high = off
      else
        let low = off
      end
      let step = step + 1
    end
    if variant = 0
      let a1_with[point]  = a1_fit
      let r3_with[point]  = a3_fit / a1_fit
      let vg_with[point]  = gate
      let vgc_with[point] = cgate
    else
      let a1_none[point] = a1_fit
      let r3_none[point] = a3_fit / a1_fit
      let vg_none[point] = gate
    end
    let point = point + 1
  end
  let variant = variant + 1
end

* gain floor at the bottom of the law
alter vg  dc = source + off_low
alter vgc dc = source + off_low + shift
dc vx -0.01 0.01 0.002
let a1_floor = (v(outp)[10] - v(outp)[0] - v(outn)[10] + v(outn)[0]) / 0.02
destroy all

* ------------------------------------------------------------------
* Figures, points a, b, c for 2, 20 and 200 mVpp
* ------------------------------------------------------------------
let value = source
echo "source_v = $&value"
let value = shift
echo "shift_v = $&value"
let value = a1_floor
echo "a1_floor = $&value"
let point = 0
while point < 3
  if point = 0
    set leg = a
  end
  if point = 1
    set leg = b
  end
  if point = 2
    set leg = c
  end
  let value = target[point]
  echo "a1_target_$leg = $&value"
  let value = a1_with[point]
  echo "a1_$leg = $&value"
  let value = vg_with[point]
  echo "vg_$leg = $&value"
  let value = vgc_with[point]
  echo "vgc_$leg = $&value"
  let value = r3_with[point]
  echo "a3_ratio_$leg = $&value"
  let value = a1_none[point]
  echo "a1_none_$leg = $&value"
  let value = vg_none[point]
  echo "vg_none_$leg = $&value"
  let value = r3_none[point]
  echo "a3_ratio_none_$leg = $&value"
  let point = point + 1
end
let value = vecmax(abs(r3_with))
echo "a3_ratio_worst = $&value"
let value = vecmax(abs(r3_none))
echo "a3_ratio_none_worst = $&value"
.endc
.end
