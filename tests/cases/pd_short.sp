* power-down current with a window beyond the record

* 1 uA from vdd, 0.1 uA from vddd and 2 uA from the generator through in
Vdd vdd 0 3.3
Rdd vdd 0 3.3meg
Vddd vddd 0 1.2
Rddd vddd 0 12meg
Vg g 0 1.8
Rg g in 50
Rin in 0 899.95k

.save i(Vdd) i(Vddd) i(Vg)
.control
tran 10n 0.4u
set pd_from = 0.5u
set pd_to = 1u
.endc
.include $ROOT/benches/pd_current.inc
.control
echo "pd_ok = $&pd_ok"
if pd_ok
  echo "i_pd_vdd_ua = $&i_pd_vdd_ua"
  echo "i_pd_vddd_ua = $&i_pd_vddd_ua"
  echo "i_pd_in_ua = $&i_pd_in_ua"
  echo "i_pd_ua = $&i_pd_ua"
end
.endc
.end
