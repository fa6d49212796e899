Coupling filter between stages 3 and 4
* ------------------------------------------------------------------
* hpf.sp
* Corner and 6 MHz loss of the hpf into stage 4's input pair
* ------------------------------------------------------------------
.option method=gear reltol=1e-4

vdd   VDD 0 {vdd}
vcm   VCM 0 0.7

* stage 3 output: Rd/2 from VCM on each side
vsig  SIG 0 DC 0 AC 1
ep    DP VCM SIG 0 0.5
en    DN VCM SIG 0 -0.5
rp    DP S3P 20k
rn    DN S3N 20k

xhpf  0 S3P S3N H3P H3N VCM hpf

* stage 4 input pair at its own size and tail current
xm1   VDD H3P SP 0 sg13_lv_nmos w=12u l=1.5u ng=4 m=1
xm2   VDD H3N SN 0 sg13_lv_nmos w=12u l=1.5u ng=4 m=1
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
