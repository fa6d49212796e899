* ------------------------------------------------------------------
* vga_chain.spice
* Six VGA stages with the coupling high-pass filter
* ------------------------------------------------------------------

.subckt vga_chain VDD VSS INP INN OUTP OUTN VG VGC NB VCM

* stages 1 to 3, DC-coupled
xs1   VDD VSS INP INN s1p s1n VG VGC NB VCM vga_input
xs2   VDD VSS s1p s1n s2p s2n VG VGC NB VCM vga_stage
xs3   VDD VSS s2p s2n s3p s3n VG VGC NB VCM vga_stage

* coupling filter
xhpf  VSS s3p s3n h3p h3n VCM hpf

* stages 4 to 6
xs4   VDD VSS h3p h3n s4p s4n VG VGC NB VCM vga_stage
xs5   VDD VSS s4p s4n s5p s5n VG VGC NB VCM vga_stage
xs6   VDD VSS s5p s5n OUTP OUTN VG VGC NB VCM vga_stage

* estimated wire loads between blocks
xw1p  s1p VSS cparasitic C=5f
xw1n  s1n VSS cparasitic C=5f
xw2p  s2p VSS cparasitic C=5f
xw2n  s2n VSS cparasitic C=5f
xw3p  s3p VSS cparasitic C=5f
xw3n  s3n VSS cparasitic C=5f
xwhp  h3p VSS cparasitic C=5f
xwhn  h3n VSS cparasitic C=5f
xw4p  s4p VSS cparasitic C=5f
xw4n  s4n VSS cparasitic C=5f
xw5p  s5p VSS cparasitic C=5f
xw5n  s5n VSS cparasitic C=5f
xw6p  OUTP VSS cparasitic C=5f
xw6n  OUTN VSS cparasitic C=5f

.ends vga_chain
