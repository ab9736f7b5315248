* vdta block bench
.param vm={vdd/2}
Vdd vdd 0 {vdd}

* bias as the gyrator sees it
Ib bp 0 10u
Xmirror vdd 0 bp bn bnc bpc biasmir

* device under test, inputs and outputs held at mid-rail
Vp p 0 dc {vm} ac 0.5
Vn n 0 dc {vm} ac -0.5
Vz z 0 dc {vm} ac 0
Vsp sp 0 dc {vm} ac 0
Vsn sn 0 dc {vm} ac 0
Vx x 0 dc {vm} ac 0
X1 vdd 0 p n z sp sn x bn bp bn bp bnc bpc vdd 0 vdta_single

.control
op

* quiescent currents and offsets
let iq1a = @n.x1.xmq1an.nsg13_hv_nmos[ids]
let iq1b = @n.x1.xmq1bn.nsg13_hv_nmos[ids]
let iq2a = @n.x1.xmq2an.nsg13_hv_nmos[ids]
let iq2b = @n.x1.xmq2bn.nsg13_hv_nmos[ids]
let ifol = @n.x1.xmf1pu.nsg13_hv_pmos[ids]
let idd = -i(Vdd)
let iz0 = i(Vz)
let ix0 = i(Vx)
let iq1a_ua = iq1a*1e6
let iq1b_ua = iq1b*1e6
let iq2a_ua = iq2a*1e6
let iq2b_ua = iq2b*1e6
let ifol_ua = ifol*1e6
let idd_ua = idd*1e6
let iz0_ua = iz0*1e6
let ix0_ua = ix0*1e6
echo "iq1a_ua = $&iq1a_ua"
echo "iq1b_ua = $&iq1b_ua"
echo "iq2a_ua = $&iq2a_ua"
echo "iq2b_ua = $&iq2b_ua"
echo "ifollower_ua = $&ifol_ua"
echo "iref_ua = 10"
echo "idd_ua = $&idd_ua"
echo "iz_offset_ua = $&iz0_ua"
echo "ix_offset_ua = $&ix0_ua"

* saturation margins of the quads, sinks, output copies and cascodes
let m1 = @n.x1.xmq1an.nsg13_hv_nmos[vds] - @n.x1.xmq1an.nsg13_hv_nmos[vdss]
let m2 = @n.x1.xmq1ap.nsg13_hv_pmos[vds] - @n.x1.xmq1ap.nsg13_hv_pmos[vdss]
let m3 = @n.x1.xmq2an.nsg13_hv_nmos[vds] - @n.x1.xmq2an.nsg13_hv_nmos[vdss]
let m4 = @n.x1.xmq2ap.nsg13_hv_pmos[vds] - @n.x1.xmq2ap.nsg13_hv_pmos[vdss]
let m5 = @n.x1.xmz1n.nsg13_hv_nmos[vds] - @n.x1.xmz1n.nsg13_hv_nmos[vdss]
let m6 = @n.x1.xmz1p.nsg13_hv_pmos[vds] - @n.x1.xmz1p.nsg13_hv_pmos[vdss]
let m7 = @n.x1.xms1pd.nsg13_hv_nmos[vds] - @n.x1.xms1pd.nsg13_hv_nmos[vdss]
let m8 = @n.x1.xms1pu.nsg13_hv_pmos[vds] - @n.x1.xms1pu.nsg13_hv_pmos[vdss]
let m9 = @n.x1.xmz1nc.nsg13_hv_nmos[vds] - @n.x1.xmz1nc.nsg13_hv_nmos[vdss]
let m10 = @n.x1.xmz1pc.nsg13_hv_pmos[vds] - @n.x1.xmz1pc.nsg13_hv_pmos[vdss]
let m11 = @n.x1.xmxnc.nsg13_hv_nmos[vds] - @n.x1.xmxnc.nsg13_hv_nmos[vdss]
let m12 = @n.x1.xmxpc.nsg13_hv_pmos[vds] - @n.x1.xmxpc.nsg13_hv_pmos[vdss]
let margin = vecmin(m1)
foreach m m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12
  if vecmin($m) < margin
    let margin = vecmin($m)
  end
end
echo "vds_margin_v = $&margin"

* gm1 and its excess phase
ac lin 3 1e5 1e7
let g1 = mag(i(vz))
let p1 = (cph(i(vz))[0] - cph(i(vz)))*180/pi
let gm1_us = g1[0]*1e6
let ph1_deg = p1[2]
echo "gm1_us = $&gm1_us"
echo "gm1_phase_deg = $&ph1_deg"

* gm2 and its excess phase
alter Vp ac=0
alter Vn ac=0
alter Vsp ac=0.5
alter Vsn ac=-0.5
ac lin 3 1e5 1e7
let g2 = mag(i(vx))
let p2 = (cph(i(vx))[0] - cph(i(vx)))*180/pi
let gm2_us = g2[0]*1e6
let ph2_deg = p2[2]
echo "gm2_us = $&gm2_us"
echo "gm2_phase_deg = $&ph2_deg"

* output resistances and capacitances
alter Vsp ac=0
alter Vsn ac=0
alter Vz ac=1
ac lin 3 1e5 1e7
let rz = 1/abs(real(i(vz)))
let rz_mohm = rz[0]/1e6
let cz = imag(i(vz))/(2*pi*frequency)
let cz_ff = abs(cz[2])*1e15
echo "rz_mohm = $&rz_mohm"
echo "cz_ff = $&cz_ff"
alter Vz ac=0
alter Vx ac=1
ac lin 3 1e5 1e7
let rx = 1/abs(real(i(vx)))
let rx_mohm = rx[0]/1e6
let cx = imag(i(vx))/(2*pi*frequency)
let cx_ff = abs(cx[2])*1e15
echo "rx_mohm = $&rx_mohm"
echo "cx_ff = $&cx_ff"

* input capacitance at p with the outputs held
alter Vx ac=0
alter Vp ac=1
ac lin 3 1e5 1e7
let cp = imag(i(vp))/(2*pi*frequency)
let cp_ff = abs(cp[2])*1e15
echo "cp_ff = $&cp_ff"
.endc
.end
