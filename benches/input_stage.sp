Input VGA stage at the top of its gain range
* ------------------------------------------------------------------
* input_stage.sp
* Gain at 6 MHz of vga_input into stage 2
* ------------------------------------------------------------------
.option method=gear reltol=1e-4

vdd   VDD 0 {vdd}
vcm   VCM 0 0.62

* tail reference, one 2u/2u unit at the core's 2.5 uA
ibn   VDD NB 2.5u
xnb   NB NB 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* both triode gates at VDD, the top of the stage's own gain range
vvg   VG  0 {vdd}
vvgc  VGC 0 {vdd}

* source: 1 kOhm a side, from VCM
vsig  SIG 0 DC 0 AC 1
ep    DP VCM SIG 0 0.5
en    DN VCM SIG 0 -0.5
rp    DP INP 1k
rn    DN INN 1k

xdut  VDD 0 INP INN OUTP OUTN VG VGC NB VCM vga_input

* next stage's input pair at its own size and current
xm1   VDD OUTP SP 0 sg13_lv_nmos w=12u l=1.5u ng=4 m=1
xm2   VDD OUTN SN 0 sg13_lv_nmos w=12u l=1.5u ng=4 m=1
it1   SP 0 22u
it2   SN 0 22u
cs    SP SN 50f

.control
op
ac dec 40 100k 1g
let g = db((v(OUTP) - v(OUTN)) / (v(INP) - v(INN)))
meas ac stage_gain_db find g at=6meg
echo "stage_gain_db = $&stage_gain_db"
.endc
.end
