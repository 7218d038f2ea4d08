bias_block: the drawn bias among the other blocks' schematics, LO on, RF quiet
.include ../../netlist/bmx_core.spice
.include ../../build/xschem/bmx_lobuf.spice
.include ../../build/xschem/bmx_sf.spice
.include ../fixture.inc
* bmx_bias (the DUT, from signoff): all it sinks, IREF's 100 uA and its own VDD current, leaves through vmb
vmb vssb 0 0
xbias  iref vbn vbg vsfb vbp vdd vssb           bmx_bias
* the bias stacks' inner nodes near their level: Newton failed once without them (design notes N2)
.nodeset v(xbias.dm)=0.06 v(xbias.bc1)=0.12 v(xbias.bc2)=0.05
* the gates it feeds, as in bmx_top: LO buffer (tail, replica mirrors), core (R_B into M_GM, the bleeder),
* both followers (R_AC, sinks); the core's supply meter carries M_GM's I_D, follower P's its sink's current
xlobuf lop lon logp logn vbn vdd 0              bmx_lobuf
vmc vdd vddc 0
xcore  vddc 0 rf vbg vbp logp logn ifp_c ifn_c  bmx_core
vmf vdd vddf 0
xsfp   ifp_c ifp vsfb vbn vddf 0                bmx_sf
xsfn   ifn_c ifn vsfb vbn vdd 0                 bmx_sf
vrf rfs 0 0
.save i(vmb) i(vmc) i(vmf) v(vbn) v(vbg) v(vsfb) v(vbp) @n.xcore.xbl.xm_bl.nsg13_lv_pmos[ids]
.tran 10p 62.222n 0 20p
.meas tran i_bias_ma avg par('i(vmb)*1e3') from=40n to=62.222n
.meas tran vbn avg v(vbn) from=40n to=62.222n
.meas tran vbg avg v(vbg) from=40n to=62.222n
.meas tran vsfb avg v(vsfb) from=40n to=62.222n
.meas tran vbp avg v(vbp) from=40n to=62.222n
.meas tran i_sink_ma avg par('i(vmf)*1e3') from=40n to=62.222n
.meas tran i_gm_ma avg par('i(vmc)*1e3') from=40n to=62.222n
.meas tran i_bleed avg @n.xcore.xbl.xm_bl.nsg13_lv_pmos[ids] from=40n to=62.222n
.meas tran i_bleed_ma param='abs(i_bleed)*1e3'
.end
