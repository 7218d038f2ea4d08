* bias_sf_check: bmx_bias and the two IF followers as in the mixer
* each IN from the IF node's Thevenin equivalent: 100 MHz, 20 mV, antiphase, behind 270 ohm

.include build/xschem/bmx_bias.spice
.include build/xschem/bmx_sf.spice

Vdd vdd 0 {vdd}
* bias supply meter: carries bmx_bias's own current and the reference's
Vmb vdd vddb 0
Iref vddb iref 100u
Xb iref vbn vbg vsfb vbp vddb 0 bmx_bias
.nodeset v(xb.dm)=0.06 v(xb.bc1)=0.12 v(xb.bc2)=0.05
* a start for the diode node: at -40 C the diode conducts nothing at 0 V, so the first Newton step finds
* IREF, VBN and VBG floating ('singular matrix', then gmin stepping)
.nodeset v(iref)=0.5

* follower P's supply meter
Vmp vdd vddp 0
Xsfp inp outp vsfb vbn vddp 0 bmx_sf
Xsfn inn outn vsfb vbn vdd 0 bmx_sf

Vsp emfp 0 dc {vdd-0.4} ac 0.5 sin({vdd-0.4} 20m 100meg 0 0 0)
Rsp emfp inp 270
Vsn emfn 0 dc {vdd-0.4} ac 0.5 180 sin({vdd-0.4} -20m 100meg 0 0 0)
Rsn emfn inn 270

RL outp outn 2k
CLp outp 0 0.3p
CLn outn 0 0.3p

.control
save v(vbn) v(vbg) v(vsfb) v(outp) v(outn) v(xsfp.g) v(xsfn.g) v(emfp) v(emfn) v(inp) i(vmb) i(vmp) @n.xsfp.xm_sk.nsg13_lv_nmos[vdss]
+ v(vddb) v(vddp) v(xb.vr) @n.xb.xm_skr.nsg13_lv_nmos[ids] @n.xb.xm_skr.nsg13_lv_nmos[vdss] @n.xsfp.xm_sf.nsg13_lv_nmos[vdss]
op
let vbn_op = v(vbn)
let vbg_op = v(vbg)
let vsfb_op = v(vsfb)
let vdsat_sk = @n.xsfp.xm_sk.nsg13_lv_nmos[vdss]
set vdsat_sk = "$&vdsat_sk"
echo "vbn = $&vbn_op"
echo "vbg = $&vbg_op"
echo "vsfb = $&vsfb_op"
* the replica: VSFB = VDD - I(M_SKR) R_T, VR = VSFB - V_GS of the follower copy
let vtop = v(vddb) - v(vsfb)
let vr = v(xb.vr)
let i_skr_ua = @n.xb.xm_skr.nsg13_lv_nmos[ids]*1e6
let vgs_sfr = v(vsfb) - v(xb.vr)
let vgs_sf = v(xsfp.g) - v(outp)
let replica_margin = v(xb.vr) - @n.xb.xm_skr.nsg13_lv_nmos[vdss]
let sink_dc_margin = v(outp) - $vdsat_sk
let sf_margin_150mv = v(vddp) - v(outp) - 0.15 - @n.xsfp.xm_sf.nsg13_lv_nmos[vdss]
echo "vtop = $&vtop"
echo "vr = $&vr"
echo "i_skr_ua = $&i_skr_ua"
echo "vgs_sfr = $&vgs_sfr"
echo "vgs_sf = $&vgs_sf"
echo "replica_margin = $&replica_margin"
echo "sink_dc_margin = $&sink_dc_margin"
echo "sf_margin_150mv = $&sf_margin_150mv"

* small signal at 100 MHz: the load that one follower (C_AC, R_AC, M_SF) puts on its IF node
ac lin 1 100meg 100meg
let w0 = 2*pi*100e6
let iin = (v(emfp) - v(inp))/270
let yin = iin/v(inp)
let cin_in_ff = imag(yin)/w0*1e15
let rin_in_kohm = 1/real(yin)/1e3
* the gate current is what C_AC carries less what R_AC carries; C_AC's current is i_in
let cin_gate_ff = imag(iin/v(xsfp.g))/w0*1e15
echo "cin_in_ff = $&cin_in_ff"
echo "rin_in_kohm = $&rin_in_kohm"
echo "cin_gate_ff = $&cin_gate_ff"

* transient from the operating point; data kept from 100 ns on, then put on a uniform 10 ps grid and read over
* the 10 whole periods (the grid's last point left out)
tran 10p 200n 100n 20p
linearize
let n = length(time)
if n > 9000
  let t = time[0,n-2]
  let i_bias_ma = mean(i(vmb)[0,n-2])*1e3
  let i_sf_ma = mean(i(vmp)[0,n-2])*1e3
  let vout_dc = mean(v(outp)[0,n-2])
  let sink_vds_margin = vecmin(v(outp)[0,n-2]) - $vdsat_sk
  let sink_margin_100mv = vout_dc - 0.1 - $vdsat_sk
  echo "i_bias_ma = $&i_bias_ma"
  echo "i_sf_ma = $&i_sf_ma"
  echo "vout_dc = $&vout_dc"
  echo "sink_vds_margin = $&sink_vds_margin"
  echo "sink_margin_100mv = $&sink_margin_100mv"
  let vod = v(outp)[0,n-2] - v(outn)[0,n-2]
  let vgd = v(xsfp.g)[0,n-2] - v(xsfn.g)[0,n-2]
  let ved = v(emfp)[0,n-2] - v(emfn)[0,n-2]
  let cw = cos(2*pi*100e6*t)
  let sw = sin(2*pi*100e6*t)
  let a_od = 2*sqrt(mean(vod*cw)^2 + mean(vod*sw)^2)
  let a_gd = 2*sqrt(mean(vgd*cw)^2 + mean(vgd*sw)^2)
  let a_ed = 2*sqrt(mean(ved*cw)^2 + mean(ved*sw)^2)
  let a_sf_db = 20*log10(a_od/a_gd)
  let h_ac_db = 20*log10(a_gd/a_ed)
  echo "a_sf_db = $&a_sf_db"
  echo "h_ac_db = $&h_ac_db"
end
.endc
.end
