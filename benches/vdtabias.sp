* vdta gm from the constant-gm bias
.param vm={vdd/2}
.param code=4
.param bit2={floor(code/4)}
.param bit1={floor(code/2)-2*bit2}
.param bit0={code-2*floor(code/2)}

* gm1 at tt from this bench, and the cutoff it gives at code 4
.csparam gm1_tt=99.48
.csparam fc_tt=10.37

* Give the operating point more iterations and a 1 Tohm shunt on every node, because at ss_cold
* it otherwise stalls on the isolbox diodes.
.option itl1=1000 rshunt=1e12

* ramp the supply with en already high
Vdd vdd 0 dc {vdd} pwl(0 0 100n 0 300n {vdd})
Vsupply vdd vdd_bias 0
Ren vdd en 1k
Ren_n 0 en_n 1k

* drive the trim code through level-shifter resistance
Vt0 t0_src 0 dc {bit0*vdd} pwl(0 0 100n 0 300n {bit0*vdd})
Vt1 t1_src 0 dc {bit1*vdd} pwl(0 0 100n 0 300n {bit1*vdd})
Vt2 t2_src 0 dc {bit2*vdd} pwl(0 0 100n 0 300n {bit2*vdd})
Vt0n t0n_src 0 dc {(1-bit0)*vdd} pwl(0 0 100n 0 300n {(1-bit0)*vdd})
Vt1n t1n_src 0 dc {(1-bit1)*vdd} pwl(0 0 100n 0 300n {(1-bit1)*vdd})
Vt2n t2n_src 0 dc {(1-bit2)*vdd} pwl(0 0 100n 0 300n {(1-bit2)*vdd})
Rt0 t0_src t0 1k
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k
Rt0n t0n_src t0n 1k
Rt1n t1n_src t1n 1k
Rt2n t2n_src t2n 1k

Xbias vdd_bias 0 en en_n t0 t1 t2 t0n t1n t2n ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 servo servo bias

* load ib1 with a biasmir and the others with its diode
Vib bp ib1 0
Xmirror vdd 0 bp bn bnc bpc biasmir
XL2 ib2 ib2 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL3 ib3 ib3 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL4 ib4 ib4 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL5 ib5 ib5 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL6 ib6 ib6 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL7 ib7 ib7 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL8 ib8 ib8 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* device under test, inputs and outputs held at mid-rail
Vp p 0 dc {vm} ac 0.5 pwl(0 0 100n 0 300n {vm})
Vn n 0 dc {vm} ac -0.5 pwl(0 0 100n 0 300n {vm})
Vz z 0 dc {vm} ac 0 pwl(0 0 100n 0 300n {vm})
Vx x 0 dc {vm} ac 0 pwl(0 0 100n 0 300n {vm})
Vsp sp 0 dc {vm} pwl(0 0 100n 0 300n {vm})
Vsn sn 0 dc {vm} pwl(0 0 100n 0 300n {vm})
X1 vdd 0 p n z sp sn x bn bp bn bp bnc bpc vdd 0 vdta_single

* sense the capacitor corner on a test plate
* Typical cap_cmim has 1.5 fF/um2 and 40 aF/um of edge.
.csparam cplate={1.5e-15*50*50+40e-18*4*50}
Vplate plate 0 dc 0 ac 1
XCplate plate 0 cap_cmim w=50u l=50u

* Start the operating point near the running state, because the loop is also at rest
* with zero current. The transient checks that the operating point found the running state.
.nodeset v(xbias.pgate)={vdd-1} v(xbias.ngate)=1.7 v(servo)=0.9 v(xbias.vcasc)={vdd-0.5}

.control
save i(Vib) i(Vsupply) i(Vz) i(Vplate)
tran 1n 3u

* take the running currents after start-up
let ib_run = -1
let ibias_run = -1
meas tran ib_run avg i(Vib) from=2.5u to=3u
meas tran ibias_run avg i(Vsupply) from=2.5u to=3u
let ib_ua = ib_run*1e6
let ibias_ua = ibias_run*1e6
echo "ib_ua = $&ib_ua"
echo "ibias_ua = $&ibias_ua"
set ib_running = $&ib_run

* compare the operating point with the running state
op
let ib_op = i(Vib)
let mismatch = abs(ib_op/$ib_running - 1)
if $ib_running < 1e-6 or mismatch > 0.01
  echo "vdtabias: operating point at $&ib_op A, running state at $ib_running A, gm1 not measured"
else

* gm1 as in the vdta block bench, and the plate capacitance
  ac lin 3 1e5 1e7
  let g1 = mag(i(vz))
  let gm1_us = g1[0]*1e6
  let cp = abs(imag(i(vplate))/(2*pi*frequency))
  let capf = cp[0]/cplate
  let fc_est_mhz = fc_tt*(gm1_us/gm1_tt)/capf
  echo "gm1_us = $&gm1_us"
  echo "capf = $&capf"
  echo "fc_est_mhz = $&fc_est_mhz"
end
.endc
.end
