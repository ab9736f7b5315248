* bias start-up from zero current

* ramp the supply with en low
Vdd vdd 0 pwl(0 0 100n 0 300n {vdd})

* drive en and the trim code like a level shifter, code 4
.param ten=2u
Ven en_src 0 pwl(0 0 {ten} 0 {ten+3n} {vdd})
Ven_n en_n_src 0 pwl(0 0 100n 0 300n {vdd} {ten} {vdd} {ten+3n} 0)
Vhigh high 0 pwl(0 0 100n 0 300n {vdd})
Ren en_src en 1k
Ren_n en_n_src en_n 1k
Rt0 0 t0 1k
Rt1 0 t1 1k
Rt2 high t2 1k
Rt0n high t0n 1k
Rt1n high t1n 1k
Rt2n 0 t2n 1k

Xbias vdd 0 en en_n t0 t1 t2 t0n t1n t2n ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 servo servo bias

* load every output with a pmos diode, ib1 through a current probe
Vprobe vdd load1 0
XL1 ib1 ib1 load1 vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL2 ib2 ib2 vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL3 ib3 ib3 vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL4 ib4 ib4 vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL5 ib5 ib5 vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL6 ib6 ib6 vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL7 ib7 ib7 vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL8 ib8 ib8 vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

.control
save i(Vprobe) i(Vdd) v(en) v(vdd)
tran 0.5n 4u

* settle the sentinels that a failed measure leaves in place
let t_en = -1
let i_final = 0
let t_last = -1
let i_off = -1e-6

* find the enable edge and the final reference current
let half = v(vdd)[length(v(vdd))-1]/2
meas tran t_en when v(en)=$&half rise=1
meas tran i_final find i(Vprobe) at=3.99u
meas tran i_off avg i(Vdd) from=1.5u to=1.95u
let i_ref_ua = i_final*1e6
let i_off_na = -i_off*1e9
echo "i_ref_ua = $&i_ref_ua"
echo "i_off_na = $&i_off_na"

* time the last exit from the 5% band
if i_ref_ua > 1
  let deviation = abs(i(Vprobe)/i_final - 1)
  meas tran t_last when deviation=0.05 cross=last
end
if t_en > 0 and t_last > t_en
  let t_start_us = (t_last - t_en)*1e6
else
  echo "start-up not measured: t_en = $&t_en, t_last = $&t_last"
  let t_start_us = 1000
end
echo "t_start_us = $&t_start_us"
.endc
.end
