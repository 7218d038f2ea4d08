lobuf_block: bmx_lobuf (extracted) driving the core's switches as in the whole mixer, RF quiet
* prints gm_vds_margin, amp_logp, vgb, vrt, cross_share, i_lobuf_ma, tail_min: ten LO periods after 70 ns
.include ../../netlist/bmx_core.spice
.include ../../build/xschem/bmx_bias.spice
.include ../../build/xschem/bmx_sf.spice
.include ../fixture.inc
* the LO buffer (the DUT, from signoff) on its own supply meter; the rest as bmx_top instances it
vml vdd vddl 0
xlobuf lop lon logp logn vbn vddl 0             bmx_lobuf
xbias  iref vbn vbg vsfb vbp vdd 0              bmx_bias
* the bias stacks' inner nodes near their level: Newton failed once without them (design notes N2)
.nodeset v(xbias.dm)=0.06 v(xbias.bc1)=0.12 v(xbias.bc2)=0.05
xcore  vdd 0 rf vbg vbp logp logn ifp_c ifn_c   bmx_core
xsfp   ifp_c ifp vsfb vbn vdd 0                 bmx_sf
xsfn   ifn_c ifn vsfb vbn vdd 0                 bmx_sf
* the LO wires from the buffer to the core's switch gates, bmx_top's estimate (bmx_wires)
XC_WLOGP logp 0 cparasitic C=8f
XC_WLOGN logn 0 cparasitic C=8f
* RF source at 0 V behind the fixture's 50 ohm: TAIL's lowest point is then the LO crossing alone
vrf rfs 0 0
.save v(logp) v(xcore.tail) v(xlobuf.v_gb) v(xlobuf.vrt) i(vml)
+ @n.xcore.xgm.xm_gm.nsg13_lv_nmos[vds] @n.xcore.xgm.xm_gm.nsg13_lv_nmos[vdss]
+ @n.xcore.xsw.xm_swp.nsg13_lv_nmos[ids] @n.xcore.xsw.xm_swn.nsg13_lv_nmos[ids]
* 70 ns settle (5.4 R_GB C_LO time constants at ss_hot, rppd and MIM at wcs: 12.9 ns), then ten whole LO periods
.tran 5p 81.111n 0 5p
.control
run
let margin = @n.xcore.xgm.xm_gm.nsg13_lv_nmos[vds] - @n.xcore.xgm.xm_gm.nsg13_lv_nmos[vdss]
meas tran gm_vds_margin min margin from=70n to=81.111n
meas tran logp_max max v(logp) from=70n to=81.111n
meas tran logp_min min v(logp) from=70n to=81.111n
let amp_logp = (logp_max - logp_min) / 2
print amp_logp
meas tran vgb avg v(xlobuf.v_gb) from=70n to=81.111n
meas tran vrt avg v(xlobuf.vrt) from=70n to=81.111n
* both switches carrying more than 10 % of their sum: the crossing's share of the period
let isp = @n.xcore.xsw.xm_swp.nsg13_lv_nmos[ids]
let isn = @n.xcore.xsw.xm_swn.nsg13_lv_nmos[ids]
let xon = (isp gt 0.1 * (isp + isn)) * (isn gt 0.1 * (isp + isn))
meas tran cross_share avg xon from=70n to=81.111n
meas tran i_lobuf avg i(vml) from=70n to=81.111n
let i_lobuf_ma = i_lobuf * 1000
print i_lobuf_ma
meas tran tail_min min v(xcore.tail) from=70n to=81.111n
.endc
.end
