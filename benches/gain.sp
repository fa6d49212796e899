* gain bench: chain gain and bandwidth at maximum gain
* ------------------------------------------------------------------
* gain.sp
* Small-signal gain of the whole channel, VCTRL at rail
* ------------------------------------------------------------------

.include spice/vga_chain.spice
.include spice/agc_channel.spice

.param rsrc = 1k

Vdd   vdd 0 {vdd}
Ibias vdd ibias 10u

* VREF above any detector level, so the loop drives VCTRL to its top rail
Vref  vref_src 0 {vdd}
Rref  vref_src vref 10k

* differential ac source, common mode from VCM
Vsig  sig 0 DC 0 AC 1
Ep    sp vcm sig 0 0.5
En    sn vcm sig 0 -0.5
Rp    sp inp {rsrc}
Rn    sn inn {rsrc}

Xdut  vdd 0 inp inn vref ibias 0 0 vdd dout outp outn vcm vctrl agc_channel

* loads
Cp    outp 0 50f
Cn    outn 0 50f
Xload dout_load dout vdd 0 sg13g2_inv_1

.control
op
let vctrl_v = v(vctrl)
echo "vctrl_v = $&vctrl_v"

ac dec 40 10k 100meg
let gdb = db(v(outp) - v(outn))
meas ac gain_db find gdb at=6meg
meas ac peak_db max gdb
let gnorm = gdb - peak_db

* first fall below -3 dB above 6 MHz, interpolated in log f
let f3db_mhz = 0
let k = 1
let found = 0
while k < length(gnorm)
  if found eq 0
    if real(frequency[k]) gt 6e6
      if gnorm[k] lt -3
        let x0 = log10(real(frequency[k-1]))
        let x1 = log10(real(frequency[k]))
        let share = (gnorm[k-1] + 3) / (gnorm[k-1] - gnorm[k])
        let f3db_mhz = 10^(x0 + share * (x1 - x0)) / 1e6
        let found = 1
      end
    end
  end
  let k = k + 1
end
echo "gain_db = $&gain_db"
* no fall inside the sweep prints no figure, so the row fails
if found eq 1
  echo "f3db_mhz = $&f3db_mhz"
end
.endc
.end
