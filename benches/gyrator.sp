* gyrator core block bench
.param vm={vdd/2}

* power the core with en asserted and vr at mid-rail
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ven_n en_n 0 0
Vr vr 0 {vm}

* sink the bias current
* The bias cell gives 7.4 uA at tt, code 4. Its trimmed codes at ss_cold and ff_hot give 8.8 and
* 7.1 uA, which move l_error_pct by less than 0.01.
Ibias ib 0 7.4u
XCw_ib ib 0 cparasitic c=10f

* load a as n1 of the ladder
* The source termination's 1/gm is a plain resistor, because a vdta_z here would keep the row on
* its schematic after the core is drawn. The port current is sensed at the pin, so the loads on a
* set only its operating point.
Vin in 0 dc {vm} ac 1
Rterm in a 10k
XC1 a 0 cap_cmim w=21.21u l=21.21u
XCw_a a 0 cparasitic c=15f
Vsense_a a pa 0

* hold b at ac ground, loaded as n3
Vb b 0 dc {vm} ac 0
XC3 b 0 cap_cmim w=42.97u l=42.97u
XCw_b b 0 cparasitic c=20f

* add the capacitor and zero device of gyrator 1
Vsense_c c ct dc 0 ac 0
XCg ct cb cap_cmim w=37.6u l=37.6u
XMzero cb bn 0 0 sg13_hv_nmos w=19.34u l=1u ng=2 as=4.35p ad=3.67p ps=25.64u pd=21.24u
XCw_c ct 0 cparasitic c=10f
XCw_cb cb 0 cparasitic c=5f
XCw_bn bn 0 cparasitic c=5f

* short a and c for the transconductance runs
* Each is 1 aF in the impedance run and 1 F in a transconductance run, so it grounds its node
* for ac and leaves the operating point alone.
Cshort_a a 0 1e-18
Cshort_c ct 0 1e-18

Xdut vdd 0 pa b c vr ib en en_n bn gyrator

.control
* measure the impedance at a and the capacitance on c
ac dec 1 1e5 1e7
let z = v(pa)/i(Vsense_a)
let zc = v(c)/i(Vsense_c)
let cext = -1/(2*pi*frequency[0]*imag(zc[0]))
let lmeas = imag(z[1])/(2*pi*frequency[1])
let phase = cph(z[2])*180/pi
set cext = $&cext
set lmeas = $&lmeas
set phase = $&phase

* measure c to a with a shorted
alter Cshort_a = 1
alter Vin ac=0
alter Vsense_c ac=1
ac dec 1 1e5 1e7
let gma = mag(i(Vsense_a)[0]/v(c)[0])
set gma = $&gma

* measure a to c with c shorted
alter Cshort_a = 1e-18
alter Cshort_c = 1
alter Vin ac=1
alter Vsense_c ac=0
ac dec 1 1e5 1e7
let gmac = mag(i(Vsense_c)[0]/v(pa)[0])
set gmac = $&gmac

* measure b to c with a and c shorted
alter Cshort_a = 1
alter Vin ac=0
alter Vb ac=1
ac dec 1 1e5 1e7
let gmb = mag(i(Vsense_c)[0]/v(b)[0])

* compare the inductance with C/gm^2
* With b grounded the port closes through both stages of vdta a, so the reference takes its two
* transconductances. vdta b only loads c.
let lref = $cext/($gma*$gmac)
let l_error_pct = abs($lmeas/lref - 1)*100
let phase_error_deg = 90 - $phase
let phase_error_abs_deg = abs(phase_error_deg)

* print the figures
let gm_a_us = $gma*1e6
let gm_ac_us = $gmac*1e6
let gm_b_us = gmb*1e6
let l_uh = $lmeas*1e6
let c_pf = $cext*1e12
echo "l_error_pct = $&l_error_pct"
echo "phase_error_deg = $&phase_error_deg"
echo "phase_error_abs_deg = $&phase_error_abs_deg"
echo "gm_a_us = $&gm_a_us"
echo "gm_ac_us = $&gm_ac_us"
echo "gm_b_us = $&gm_b_us"
echo "l_uh = $&l_uh"
echo "c_pf = $&c_pf"
.endc
.end
