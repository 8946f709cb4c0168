* ARESMA bench sources

* supply behind 0.5 ohm and 1 nH, ramped from zero when ramp is given
.subckt supply_source pin vss level=1.2 ramp=0
vsupply raw vss dc {level} pwl(0 {ramp > 0 ? 0 : level} {max(ramp, 1p)} {level})
rsupply raw mid 0.5
lsupply mid pin 1n
.ends supply_source

* supply with a sine ripple on its mean, from the given start
.subckt rippled_supply pin vss level=1.2 ripple=0 freq=1.7meg ramp=0 start=0
vsupply raw vss dc {level} pwl(0 {ramp > 0 ? 0 : level} {max(ramp, 1p)} {level})
vripple raw ripplefree sin(0 {ripple/2} {freq} {start} 0 0)
rsupply ripplefree mid 0.5
lsupply mid pin 1n
.ends rippled_supply

* reference behind 10 ohm and 1 nH
.subckt reference_source pin vss level=0.9 small_signal=0 ramp=0
vreference raw vss dc {level} ac {small_signal} pwl(0 {ramp > 0 ? 0 : level} {max(ramp, 1p)} {level})
rreference raw mid 10
lreference mid pin 1n
.ends reference_source

* sample clock, 0.5 ns edges behind 50 ohm and 1 nH
.subckt clock_source pin vss level=1.2 period=100n high=25n delay=0
vclock raw vss pulse(0 {level} {delay} 0.5n 0.5n {high-0.5n} {period})
rclock raw mid 50
lclock mid pin 1n
.ends clock_source

* differential sine behind 50 ohm a side
.subckt sine_input inp inn vss cm=0.45 amplitude=0.85 freq=1meg phase=0
vplus rawp vss dc {cm} sin({cm} {amplitude/2} {freq} 0 0 {phase})
vminus rawn vss dc {cm} sin({cm} {-amplitude/2} {freq} 0 0 {phase})
rplus rawp inp 50
rminus rawn inn 50
.ends sine_input

* differential DC behind 50 ohm a side
.subckt dc_input inp inn vss cm=0.45 difference=0
vplus rawp vss dc {cm+difference/2}
vminus rawn vss dc {cm-difference/2}
rplus rawp inp 50
rminus rawn inn 50
.ends dc_input

* logic level step with a real edge, as the reset pin sees it
.subckt step_source pin vss level=1.2 delay=10n
vstep raw vss pwl(0 0 {delay} 0 {delay+0.5n} {level})
rstep raw pin 50
.ends step_source

* differential DC that steps at the start of the second, third and fourth track phase, behind 50 ohm a side
.subckt stepped_input inp inn vss cm=0.45 first=0 second=0 third=0 period=100n
vplus rawp vss pwl(0 {cm+first/2} {2*period+1n} {cm+first/2} {2*period+2n} {cm+second/2}
+ {3*period+1n} {cm+second/2} {3*period+2n} {cm+third/2})
vminus rawn vss pwl(0 {cm-first/2} {2*period+1n} {cm-first/2} {2*period+2n} {cm-second/2}
+ {3*period+1n} {cm-second/2} {3*period+2n} {cm-third/2})
rplus rawp inp 50
rminus rawn inn 50
.ends stepped_input
