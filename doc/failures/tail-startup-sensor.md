# Start-up device left on by a weak sensor

The start-up of the PTAT reference pulls the core up through xmsu, a narrow pmos whose gate ss is held at ground by about 590 kohm of rhigh while the core is off. Once the core runs, the sensor pmos xmss mirrors the core current into ss and should lift it to vcc, which turns xmsu off.

In the first cut xmss was w=0.5u, l=1u against a mirror of w=40u, l=0.5u, and it saturated at about 1.3 uA. ss rested at 0.76 to 0.83 V at every corner with vcc at 1.43 to 1.57 V, and xmsu kept injecting into the reference after start (operating point of the tail alone, schematic, 2026-12-25).

xmss is now w=2u, l=0.5u, a fifth of the core mirror width. It sits in triode with ss between 1.41 and 1.54 V, and xmsu conducts under 0.1 nA at every corner in the same operating point.

The start-up is needed. With xmsu held off, the reference bench (schematic, 2026-12-25) still saw the core start during the 1 us ramp at typical and slow_hot. At slow_cold it stayed at 0.02 uA against 36.25 uA settled, a start ratio of 0.0005, and the bias line stood at 0.25 V.

That finding belongs to the first cut's 36 uA reference. With the present reference (65.6 uA at typical, xrr2 l=3.1u) and the drawn core, the reference with xmsu held off started on the 1 us ramp at every corner in the sign-off run of revision d8bd220, and on the schematic it also started on a 100 us ramp with en low and on a dc sweep of vcc (2026-12-25). The start-up circuit is kept, because leakage is the only thing that starts the core without it, and the planted fault that disables it is listed as not caught (doc/design_review.rst).
