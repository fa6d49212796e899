Offset of the VGA chain at maximum gain
* ------------------------------------------------------------------
* offset.sp
* Chain output offset at maximum gain
* ------------------------------------------------------------------
.include $ROOT/spice/vga_chain.spice
.option method=gear reltol=1e-4

* supplies and references
vdd    VDD    0      {vdd}
ibias  VDD    IBIAS  10u
* VCTRL at the error amplifier's top rail, which reaches VDD
vctrl  VCTRL  0      {vdd}

* bias consumers
xpd  IBPD IBPD 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1
xea  IBEA IBEA 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xdm  IBDM IBDM 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1

xbias VDD 0 IBIAS VCTRL VCM NB VG VGC IBPD IBEA IBDM bias_gen

* inputs at VCM through the source resistance
rinp  VCM  INP  1k
rinn  VCM  INN  1k

xchain VDD 0 INP INN OUTP OUTN VG VGC NB VCM vga_chain
cloadp OUTP 0 50f
cloadn OUTN 0 50f

.control
op
let offset_mv  = 1000*(v(xchain.s3p)-v(xchain.s3n))
let offset6_mv = 1000*(v(OUTP)-v(OUTN))
echo "offset_mv = $&offset_mv"
echo "offset6_mv = $&offset6_mv"
.endc
.end
