elvnr_bank_unit per-side admittance at 24.15 GHz, on and off
.include header.spice
.include cells.spice

* bias node of the bit as a fraction of vdig, on and off
.param von=0.05 voff=0.525 on=1

* base bias and differential drive
vdp bp 0 dc {vdd} ac 0.5
vdn bn 0 dc {vdd} ac -0.5

* gate and bias as the bit driver sets them
vgate gate 0 {on*vdig}
vbias bias 0 {(on*von+(1-on)*voff)*vdig}

xunit bp bn gate bias 0 elvnr_bank_unit

.control
set num_threads=1
foreach state 1 0
  alterparam on = $state
  reset
  ac lin 1 24.15e9 24.15e9
  * the switch's even finger count loads b more than a, so each side is the mean of the two,
  * which is twice the differential admittance
  let yside = i(vdn) - i(vdp)
  let c_ff = imag(yside)/(2*pi*24.15e9)*1e15
  let g_us = real(yside)*1e6
  let q = imag(yside)/real(yside)
  if $state = 1
    echo "on c_ff $&c_ff g_us $&g_us q $&q"
    set c_on = $&c_ff
  else
    let step = $c_on - c_ff
    let ratio = step/c_ff
    echo "off c_ff $&c_ff g_us $&g_us"
    echo "step_ff $&step step_to_off $&ratio"
  end
end
.endc

.end
