Coupling filter between stages 3 and 4
* ------------------------------------------------------------------
* hpf.sp
* Corner and 6 MHz loss of the hpf into stage 4
* ------------------------------------------------------------------
.option method=gear reltol=1e-4

vdd   VDD 0 {vdd}
vcm   VCM 0 0.62

* tail reference, one 2u/2u unit at the core's 2.5 uA
ibn   VDD NB 2.5u
xnb   NB NB 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* Both triode gates at VDD: at the top of the gain range the degeneration
* ties stage 4's sources, so its input loads the filter most.
vvg   VG  0 {vdd}
vvgc  VGC 0 {vdd}

* stage 3 output: Rd/2 from VCM on each side
vsig  SIG 0 DC 0 AC 1
ep    DP VCM SIG 0 0.5
en    DN VCM SIG 0 -0.5
rp    DP S3P 20k
rn    DN S3N 20k

xhpf  0 S3P S3N H3P H3N VCM hpf

* stage 4, loaded by stage 5, as in the chain
xs4   VDD 0 H3P H3N O4P O4N VG VGC NB VCM vga_stage
xs5   VDD 0 O4P O4N O5P O5N VG VGC NB VCM vga_stage

* stage 6's input pair at its own size and current
xm1   VDD O5P SP 0 sg13_lv_nmos w=12u l=1.5u ng=4 m=1
xm2   VDD O5N SN 0 sg13_lv_nmos w=12u l=1.5u ng=4 m=1
it1   SP 0 22u
it2   SN 0 22u
cs    SP SN 50f

.control
op
ac dec 40 1k 100meg
let h = (v(H3P) - v(H3N)) / (v(S3P) - v(S3N))
let hdb = db(h)
meas ac loss6 find hdb at=6meg
let hnorm = hdb - loss6
meas ac corner when hnorm=-3 rise=1
let loss_db = -loss6
let corner_khz = corner / 1e3
echo "loss_db = $&loss_db"
echo "corner_khz = $&corner_khz"
.endc
.end
