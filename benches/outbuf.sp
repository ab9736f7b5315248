* output follower block test

* run the bias at code 4
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}
Ven en_src 0 pwl(0 0 1u 0 1.003u {vdd})
Ven_n en_n_src 0 pwl(0 {vdd} 1u {vdd} 1.003u 0)
Ren en_src en 1k
Ren_n en_n_src en_n 1k
Xbias vdd 0 en en_n 0 0 vdd vdd vdd 0 spare1 spare2 spare3 spare4 spare5 spare6 spare7 ib servo servo bias
XLspare1 spare1 spare1 vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLspare2 spare2 spare2 vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLspare3 spare3 spare3 vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLspare4 spare4 spare4 vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLspare5 spare5 spare5 vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLspare6 spare6 spare6 vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLspare7 spare7 spare7 vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* drive vin at mid-rail from the 10 kohm ladder level
Vsig sig 0 dc {vdd/2} ac 1 sin({vdd/2} 0.05 1meg 2u)
Rsig sig vin 10k

* load the follower with the 2 pF sampling capacitor
Xdut vbuf 0 vin out ib outbuf
XCload out 0 cap_cmim w=36.5u l=36.5u

* Give the operating point more iterations and a 1 Tohm shunt on every node, because at -40 C
* and 3.3 V or more it otherwise stalls on the isolbox diodes of the powered-down bias.
.option itl1=1000 rshunt=1e12

* Guide the AC operating point to the running bias. With en low the operating point is unique
* and the transient still starts from zero current.
.nodeset v(xbias.pgate)={vdd-1.1} v(xbias.ngate)=0.74 v(xbias.vcasc)=1.07 v(xbias.start)=0 v(xbias.start_n)={vdd}

.control
save v(out) v(vin) v(sig) v(vdd) i(Vbuf)

* settle the sentinels that a failed measure leaves in place
let leak = -1e-6
let supply = 0
let out_max = 1e3
let gain_low = -1e3
let corner = 0
let cin_1meg = 1

* measure leakage with ib off, then THD with the bias running
tran 0.5n 8u
meas tran leak avg i(Vbuf) from=0.5u to=0.95u
meas tran supply avg i(Vbuf) from=7u to=8u
let i_leak_na = -leak*1e9
let i_outbuf_ua = -supply*1e6
fourier 1meg v(out)
let harmonics = fourier11
let fund = harmonics[1][1]
let distortion = sqrt(harmonics[1][2]^2 + harmonics[1][3]^2 + harmonics[1][4]^2 + harmonics[1][5]^2)
let thd_dbc = 20*log10(distortion/fund)
echo "i_leak_na = $&i_leak_na"
echo "i_outbuf_ua = $&i_outbuf_ua"
echo "thd_dbc = $&thd_dbc"

let vsup = v(vdd)[0]
meas tran out_max max v(out) from=7u to=8u
let headroom_v = vsup - out_max
echo "headroom_v = $&headroom_v"

* find gain, bandwidth and input capacitance with en held high
alter @Ven[pwl] = [ 0 $&vsup 1 $&vsup ]
alter @Ven_n[pwl] = [ 0 0 1 0 ]
op
let i_op_ua = -i(Vbuf)*1e6
echo "i_op_ua = $&i_op_ua"
if i_op_ua < 50
  echo "operating point missed the running bias"
  let gain_low = -1e3
end
ac dec 50 100k 10g
let gdb = db(v(out)/v(vin))
meas ac gain_low find gdb at=100k
let target = gain_low - 3
meas ac corner when gdb=$&target fall=1
let bw_mhz = corner/1e6
let cin = imag((v(sig)-v(vin))/10k/v(vin))/(2*pi*frequency)
meas ac cin_1meg find cin at=1meg
let cin_ff = cin_1meg*1e15
let gain_db = gain_low
echo "gain_db = $&gain_db"
echo "bw_mhz = $&bw_mhz"
echo "cin_ff = $&cin_ff"
.endc
.end
