* ------------------------------------------------------------------
* agc_channel.spice
* AGC channel with detectors and demodulator
* ------------------------------------------------------------------

.subckt agc_channel VDD VSS INP INN VREF IBIAS C0 C1 C2 DOUT OUTP OUTN VCM VCTRL

* bias, gate drive and precharge
Xbias  VDD VSS IBIAS VCTRL VCM NB VG VGC IBPD IBEA IBDM bias_gen

* gain chain
Xchain VDD VSS INP INN OUTP OUTN VG VGC NB VCM vga_chain

* detector branch, ac-coupled from stage 6
Xdhpf  VSS OUTP OUTN DETP DETN VCM hpf
Xpeak  VDD VSS DETP DETN VREF IBPD VPK peak_det
Xerr   VDD VSS VPK VREF IBEA VCTRL error_amp
Xdemod VDD VSS DETP DETN C0 C1 C2 IBDM DOUT ask_demod

* estimated wire loads between blocks
Xw_nb    NB    VSS cparasitic C=40f
Xw_vg    VG    VSS cparasitic C=40f
Xw_vgc   VGC   VSS cparasitic C=40f
Xw_vcm   VCM   VSS cparasitic C=40f
Xw_vctrl VCTRL VSS cparasitic C=15f
Xw_outp  OUTP  VSS cparasitic C=5f
Xw_outn  OUTN  VSS cparasitic C=5f
Xw_detp  DETP  VSS cparasitic C=5f
Xw_detn  DETN  VSS cparasitic C=5f
Xw_vpk   VPK   VSS cparasitic C=5f
Xw_ibpd  IBPD  VSS cparasitic C=10f
Xw_ibea  IBEA  VSS cparasitic C=10f
Xw_ibdm  IBDM  VSS cparasitic C=10f

.ends agc_channel
