elvnr_bank per-side admittance at 24.15 GHz
.include header.spice
.include cells.spice

.param code=0 vt=0.75

* supplies
vvcc vcc 0 {vdd}
vvdig vdig 0 {vdig}

* base bias and differential drive
* the sources sit on the bases directly, because through 1 F coupling caps a single unit
* resolved only to steps of 0.2 fF
vdp bp 0 dc {vdd} ac 0.5
vdn bn 0 dc {vdd} ac -0.5

* controls through 1 kohm
vb0 bs0 0 {vdig*(floor(code/1)-2*floor(code/2))}
vb1 bs1 0 {vdig*(floor(code/2)-2*floor(code/4))}
vb2 bs2 0 {vdig*(floor(code/4)-2*floor(code/8))}
vb3 bs3 0 {vdig*(floor(code/8)-2*floor(code/16))}
rb0 bs0 band0 1k
rb1 bs1 band1 1k
rb2 bs2 band2 1k
rb3 bs3 band3 1k
vvt vts 0 {vt}
rvt vts vtune 1k

xbank bp bn vtune band0 band1 band2 band3 vcc vdig 0 elvnr_bank

.control
set num_threads=1
foreach c 0 1 2 4 8 15
  foreach v 0.2 0.75 1.3
    alterparam code = $c
    alterparam vt = $v
    reset
    * the kit's varactor well diode has no capacitance above about 50 C under its default temperature law
    altermod xbank.xvar:dsubw tlevc=1
    altermod xbank.xvar2:dsubw tlevc=1
    ac lin 1 24.15e9 24.15e9
    let yside = -2*i(vdp)
    let cside = imag(yside)/(2*pi*24.15e9)*1e15
    let gside = real(yside)*1e3
    echo "code $c vtune $v c_ff $&cside g_ms $&gside"
  end
end
.endc

.end
