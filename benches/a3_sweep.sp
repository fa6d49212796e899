Third-order term of one VGA stage along the gate-drive law
* ------------------------------------------------------------------
* a3_sweep.sp
* Gate-drive law and one-stage a3/a1 from bias_gen
* ------------------------------------------------------------------
.option method=gear reltol=1e-4

* ------------------------------------------------------------------
* Bias and gate drive as in the channel
* ------------------------------------------------------------------
vdd    vdd    0      {vdd}
ibias  vdd    ibias  10u
vctrl  vctrl  0      0.6
xpd    ibpd ibpd 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1
xea    ibea ibea 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xdm    ibdm ibdm 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1
xbias  vdd 0 ibias vctrl vcm nb vg vgc ibpd ibea ibdm bias_gen

* ------------------------------------------------------------------
* Stage under test, loaded by the next stage
* ------------------------------------------------------------------
vx     x      0      0
ep     inp    vcm    x 0  0.5
en     inn    vcm    x 0 -0.5
xdut   vdd 0 inp inn outp outn vg vgc nb vcm vga_stage
xload  vdd 0 outp outn loadp loadn vg vgc nb vcm vga_stage

* same stage with the cancelling pair's gates at VSS
xbare  vdd 0 inp inn barep baren vg 0 nb vcm vga_stage
xbload vdd 0 barep baren bloadp bloadn vg 0 nb vcm vga_stage

* die temperature in kelvin, for the table of settled points
btemp  kelvin 0      v = temper + 273.15
rtemp  kelvin 0      1meg

.control
* loop state must live in the const plot, which destroy all keeps
op
let supply_op = v(vdd)
let kelvin_op = v(kelvin)
set supply_v = "$&supply_op"
set kelvin_v = "$&kelvin_op"
destroy all
setplot const
let vsup   = $supply_v
let kelvin = $kelvin_v
let control      = 0
let vg_floor_mv  = 0
let vg_top_mv    = 0
let vgc_shift_mv = 0
let vgc_head_mv  = 0
let m2           = 0
let m4           = 0
let m6           = 0
let det          = 0

* Settled VCTRL of the 2, 20 and 200 mVpp legs of the channel bench on
* this gate drive (CI run of d2b8593), tt first, then ss_hot, ss_cold
* and ff_cold
compose settled values 0.721 0.668 0.561
if kelvin > 330
  compose settled values 0.648 0.578 0.489
end
if kelvin < 250
  compose settled values 0.694 0.638 0.563
end
if vsup > 1.25
  compose settled values 0.813 0.759 0.662
end

* ------------------------------------------------------------------
* Gate-drive law over VCTRL
* ------------------------------------------------------------------
dc vctrl 0.3 1.2 0.05
let rise  = v(vg) - v(xdut.sp)
let shift = v(vgc) - v(vg)
let head  = v(vdd) - v(vgc)
let count = length(rise)
let index = 0
while index < count
  let control = 0.3 + 0.05 * index
  let r1 = rise[index]
  let r2 = shift[index]
  let r3 = head[index]
  echo "law  vctrl $&control  vg-source $&r1  vgc-vg $&r2  vdd-vgc $&r3"
  let index = index + 1
end
let vg_floor_mv  = 1000 * rise[0]
let vg_top_mv    = 1000 * rise[count - 1]
let vgc_shift_mv = 1000 * shift[0]
let vgc_head_mv  = 1000 * vecmin(head)
destroy all

* ------------------------------------------------------------------
* a3/a1 at the settled points, then without the pair at equal a1
* ------------------------------------------------------------------
let a1_with  = vector(3)
let r3_with  = vector(3)
let a1_none  = vector(3)
let r3_none  = vector(3)
let vc_none  = vector(3)
let a1_fit   = 0
let a3_fit   = 0
let b1_fit   = 0
let b3_fit   = 0

let point = 0
while point < 3
  let control = settled[point]
  alter vctrl dc = control
  dc vx -0.06 0.06 0.002

  * least squares of y = a1 x + a3 x^3 on the odd part of the sweep
  let xs   = v(x)
  let m2   = mean(xs * xs)
  let m4   = mean(xs * xs * xs * xs)
  let m6   = mean(xs * xs * xs * xs * xs * xs)
  let det  = m2 * m6 - m4 * m4
  let ys   = v(outp) - v(outn)
  let mxy  = mean(xs * ys)
  let mx3y = mean(xs * xs * xs * ys)
  let a1_fit = (m6 * mxy - m4 * mx3y) / det
  let a3_fit = (m2 * mx3y - m4 * mxy) / det
  destroy all
  let a1_with[point] = a1_fit
  let r3_with[point] = a3_fit / a1_fit

  * bisect VCTRL for the bare stage at the same a1
  let low  = 0.2
  let high = vsup
  let step = 0
  while step < 14
    let control = (low + high) / 2
    alter vctrl dc = control
    dc vx -0.06 0.06 0.002
    let xs   = v(x)
    let ys   = v(barep) - v(baren)
    let mxy  = mean(xs * ys)
    let mx3y = mean(xs * xs * xs * ys)
    let b1_fit = (m6 * mxy - m4 * mx3y) / det
    let b3_fit = (m2 * mx3y - m4 * mxy) / det
    destroy all
    if b1_fit > a1_with[point]
      let high = control
    else
      let low = control
    end
    let step = step + 1
  end
  let a1_none[point] = b1_fit
  let r3_none[point] = b3_fit / b1_fit
  let vc_none[point] = control
  let point = point + 1
end

* ------------------------------------------------------------------
* Figures, points a, b, c for 2, 20 and 200 mVpp
* ------------------------------------------------------------------
echo "vg_floor_mv = $&vg_floor_mv"
echo "vg_top_mv = $&vg_top_mv"
echo "vgc_shift_mv = $&vgc_shift_mv"
echo "vgc_head_mv = $&vgc_head_mv"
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
  let value = settled[point]
  echo "vctrl_$leg = $&value"
  let value = a1_with[point]
  echo "a1_$leg = $&value"
  let value = r3_with[point]
  echo "a3_ratio_$leg = $&value"
  let value = vc_none[point]
  echo "vctrl_none_$leg = $&value"
  let value = a1_none[point]
  echo "a1_none_$leg = $&value"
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
