* vdta block bench
.param vm={vdd/2}
Vdd vdd 0 {vdd}

* bias as the gyrator sees it
Ib bp 0 10u
Xmirror vdd 0 bp bn biasmir

* device under test, outputs held at mid-rail
Vp p 0 dc {vm} ac 0.5
Vn n 0 dc {vm} ac -0.5
Vz z 0 dc {vm} ac 0
Vxp xp 0 dc {vm} ac 0
Vxn xn 0 dc {vm} ac 0
Vr vr 0 {vm}
X1 vdd 0 p n z xp xn vr bn bp bn bp vdd 0 vdta

.control
op

* quiescent currents and margins
let iq1a = @n.x1.xmq1an.nsg13_hv_nmos[ids]
let iq1b = @n.x1.xmq1bn.nsg13_hv_nmos[ids]
let iq2a = @n.x1.xmq2an.nsg13_hv_nmos[ids]
let iq2b = @n.x1.xmq2bn.nsg13_hv_nmos[ids]
let ifol = @n.x1.xmf1pu.nsg13_hv_pmos[ids]
let idd = -i(Vdd)
let iz0 = i(Vz)
let m1 = @n.x1.xmq1an.nsg13_hv_nmos[vds] - @n.x1.xmq1an.nsg13_hv_nmos[vdss]
let m2 = @n.x1.xmq1ap.nsg13_hv_pmos[vds] - @n.x1.xmq1ap.nsg13_hv_pmos[vdss]
let m3 = @n.x1.xmq2an.nsg13_hv_nmos[vds] - @n.x1.xmq2an.nsg13_hv_nmos[vdss]
let m4 = @n.x1.xmq2ap.nsg13_hv_pmos[vds] - @n.x1.xmq2ap.nsg13_hv_pmos[vdss]
let m5 = @n.x1.xmz1n.nsg13_hv_nmos[vds] - @n.x1.xmz1n.nsg13_hv_nmos[vdss]
let m6 = @n.x1.xmz1p.nsg13_hv_pmos[vds] - @n.x1.xmz1p.nsg13_hv_pmos[vdss]
let m7 = @n.x1.xms1pd.nsg13_hv_nmos[vds] - @n.x1.xms1pd.nsg13_hv_nmos[vdss]
let m8 = @n.x1.xms1pu.nsg13_hv_pmos[vds] - @n.x1.xms1pu.nsg13_hv_pmos[vdss]
let margin = vecmin(m1) 
if vecmin(m2) < margin
  let margin = vecmin(m2)
end
if vecmin(m3) < margin
  let margin = vecmin(m3)
end
if vecmin(m4) < margin
  let margin = vecmin(m4)
end
if vecmin(m5) < margin
  let margin = vecmin(m5)
end
if vecmin(m6) < margin
  let margin = vecmin(m6)
end
if vecmin(m7) < margin
  let margin = vecmin(m7)
end
if vecmin(m8) < margin
  let margin = vecmin(m8)
end
let iq1a_ua = iq1a*1e6
let iq1b_ua = iq1b*1e6
let iq2a_ua = iq2a*1e6
let iq2b_ua = iq2b*1e6
let ifol_ua = ifol*1e6
let idd_ua = idd*1e6
let iz0_ua = iz0*1e6
echo "iq1a_ua = $&iq1a_ua"
echo "iq1b_ua = $&iq1b_ua"
echo "iq2a_ua = $&iq2a_ua"
echo "iq2b_ua = $&iq2b_ua"
echo "ifollower_ua = $&ifol_ua"
echo "iref_ua = 10"
echo "idd_ua = $&idd_ua"
echo "iz_offset_ua = $&iz0_ua"
echo "vds_margin_v = $&margin"

* gm1 and its excess phase
ac lin 3 1e5 1e7
let g1 = mag(i(vz))
let p1 = (cph(i(vz))[0] - cph(i(vz)))*180/pi
let gm1_us = g1[0]*1e6
let ph1_deg = p1[2]
echo "gm1_us = $&gm1_us"
echo "gm1_phase_deg = $&ph1_deg"

* gm2, its excess phase and the output resistances
alter Vp ac=0
alter Vn ac=0
alter Vz ac=1
ac lin 3 1e5 1e7
let g2p = mag(i(vxp))
let g2n = mag(i(vxn))
let p2p = (cph(i(vxp))[0] - cph(i(vxp)))*180/pi
let p2n = (cph(i(vxn))[0] - cph(i(vxn)))*180/pi
let gm2_us = g2p[0]*1e6
let gm2n_us = g2n[0]*1e6
let ph2p_deg = p2p[2]
let ph2n_deg = p2n[2]
let rz = 1/abs(real(i(vz)))
let rz_kohm = rz[0]/1e3
let cz = imag(i(vz))/(2*pi*frequency)
let cz_ff = abs(cz[2])*1e15
echo "gm2_us = $&gm2_us"
echo "gm2n_us = $&gm2n_us"
echo "gm2p_phase_deg = $&ph2p_deg"
echo "gm2n_phase_deg = $&ph2n_deg"
echo "rz_kohm = $&rz_kohm"
echo "cz_ff = $&cz_ff"
alter Vz ac=0
alter Vxp ac=1
ac lin 3 1e5 1e7
let rx = 1/abs(real(i(vxp)))
let rx_kohm = rx[0]/1e3
let cx = imag(i(vxp))/(2*pi*frequency)
let cx_ff = abs(cx[2])*1e15
echo "rx_kohm = $&rx_kohm"
echo "cx_ff = $&cx_ff"

* input capacitance at p with the outputs held
alter Vxp ac=0
alter Vp ac=1
ac lin 3 1e5 1e7
let cp = imag(i(vp))/(2*pi*frequency)
let cp_ff = abs(cp[2])*1e15
echo "cp_ff = $&cp_ff"
.endc
.end
