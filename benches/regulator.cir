* Ring supply regulator: loop gain with the loop broken at the error amplifier's vring input
* The driver writes corner.inc (models, temperature, supply and passive scales), cells.inc (the bias cell with
* the error amplifier's vring input on its own port fb) and load.inc (the ring's load, or none when stopped,
* with a nodeset of the regulated point, since the stopped ring's operating point can also fall on the reference's
* dead state).
* By hand, from a folder holding the three files:   ngspice -b regulator.cir
.include corner.inc
.include cells.inc
.include load.inc

Vdd vdd 0 {vdd}
Vss vss 0 0
Vstart bias_start 0 0
xbias vring vdd vss bias_start fb bias

* the break: dc through the inductor, ac injected through the capacitor, so the loop gain is -v(vring)/v(fb)
Lbreak vring fb 1e9
Cbreak fb inject 1
Vinject inject 0 dc 0 ac 1

.control
op
print v(vring) v(xbias.vset) v(xbias.vrep) v(xbias.gate) v(xbias.ref) v(xbias.mirror) v(xbias.pref) i(vdd)
print @n.xbias.nstand[gm] @n.xbias.nph[gds]
ac dec 40 1e3 1e10
wrdata loop.txt v(vring)
.endc
.end
