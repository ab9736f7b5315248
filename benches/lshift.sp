* lshift switching delay and static current
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vsense vdd vdd_ls 0

* complementary logic inputs with 1 ns edges through 2 kohm
Va a_drive 0 PWL(0 0 100n 0 101n {vddd} 300n {vddd} 301n 0)
Van an_drive 0 PWL(0 {vddd} 100.1n {vddd} 101.1n 0 300.1n 0 301.1n {vddd})
Ra a_drive a 2k
Ran an_drive an 2k

* shifter into the hold switch gates, about 0.3 pF a side
X1 vddd vdd_ls 0 a an y yn lshift
XCy y 0 cap_cmim w=14u l=14u
XCyn yn 0 cap_cmim w=14u l=14u

.control
save v(vdd) v(vddd) v(a) v(y) v(yn) i(Vsense)
tran 0.05n 500n
let half_vdd = v(vdd)[1] / 2
let half_vddd = v(vddd)[1] / 2

* delays from the input at half vddd to the output at half vdd
meas tran y_rise trig v(a) val=$&half_vddd rise=1 targ v(y) val=$&half_vdd rise=1
meas tran y_fall trig v(a) val=$&half_vddd fall=1 targ v(y) val=$&half_vdd fall=1
meas tran yn_rise trig v(a) val=$&half_vddd fall=1 targ v(yn) val=$&half_vdd rise=1
meas tran yn_fall trig v(a) val=$&half_vddd rise=1 targ v(yn) val=$&half_vdd fall=1
let t_rise_ns = 1e9 * max(y_rise, yn_rise)
let t_fall_ns = 1e9 * max(y_fall, yn_fall)

* static current in both states
meas tran i_high avg i(Vsense) from=250n to=295n
meas tran i_low avg i(Vsense) from=450n to=495n
let i_static_na = 1e9 * max(abs(i_high), abs(i_low))

echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "i_static_na = $&i_static_na"
.endc
.end
