* sf_block: the two drawn IF followers, driven and loaded as in the whole mixer
.include ../../build/xschem/bmx_bias.spice

Vdd vdd 0 {vdd}
Iref vdd iref 100u
* the diode conducts nothing at 0 V at -40 C: start IREF near its V_GS (DR-14)
.nodeset v(iref)=0.5
Xb iref vbn vbg vsfb vbp vdd 0 bmx_bias
.nodeset v(xb.dm)=0.06 v(xb.bc1)=0.12 v(xb.bc2)=0.05

* follower P's supply through a meter
Vmp vdd vddp 0
Xsfp inp outp vsfb vbn vddp 0 bmx_sf
Xsfn inn outn vsfb vbn vdd 0 bmx_sf

* the IF nodes' Thevenin equivalent: the IF level (VDD - 0.4 V) and a 100 MHz sine, 20 mV peak a side in
* antiphase, behind R_L at tt (303 ohm, the upper end: the IF pole's C_F lowers it at 100 MHz)
Vsp emfp 0 dc {vdd-0.4} ac 0.5 sin({vdd-0.4} 20m 100meg 0 0 0)
Rsp emfp inp 303
Vsn emfn 0 dc {vdd-0.4} ac 0.5 180 sin({vdd-0.4} -20m 100meg 0 0 0)
Rsn emfn inn 303

* the product's IF load: 2 kohm differential, 0.3 pF a side
RL outp outn 2k
CLp outp 0 0.3p
CLn outn 0 0.3p

.control
save v(emfp) v(emfn) v(outp) v(outn) v(xsfp.g) v(xsfn.g) i(vmp)
+ @n.xsfp.xm_sk.nsg13_lv_nmos[vdss] @n.xsfn.xm_sk.nsg13_lv_nmos[vdss]
op
* the sinks' V_dsat at the operating point (the model's vdss), the DC levels
let vdss_p = @n.xsfp.xm_sk.nsg13_lv_nmos[vdss]
let vdss_n = @n.xsfn.xm_sk.nsg13_lv_nmos[vdss]
set vdss_p = "$&vdss_p"
set vdss_n = "$&vdss_n"
let vout_dc = v(outp)
let vgate_dc = v(xsfp.g)
print vout_dc vgate_dc

* small signal around 100 MHz (three points: meas needs 100 MHz inside the sweep): differential EMF 1 V
ac lin 3 99meg 101meg
let vgd = v(xsfp.g) - v(xsfn.g)
let ved = v(emfp) - v(emfn)
let vod = v(outp) - v(outn)
let hac = db(vgd / ved)
let asf = db(vod / vgd)
meas ac h_ac_db find hac at=100meg
meas ac a_sf_db find asf at=100meg

* transient from the operating point: the 20 mV sines, two whole periods read after 10 ns (the outputs settle in
* a few ns; the coupling's 0.2 us high-pass leaves under 1 % of the swing as a start-up offset)
tran 10p 30n 10n
meas tran outp_min min v(outp) from=10n to=30n
meas tran outn_min min v(outn) from=10n to=30n
meas tran i_sf_a avg i(vmp) from=10n to=30n
let sink_vds_margin = min(outp_min - $vdss_p, outn_min - $vdss_n)
let i_sf_ma = i_sf_a * 1e3
print sink_vds_margin i_sf_ma
.endc
.end
