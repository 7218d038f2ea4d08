* BOUMIX core: the drawn core alone among the other blocks' schematics
.include ../build/xschem/bmx_bias.spice
.include ../build/xschem/bmx_lobuf.spice
.include ../build/xschem/bmx_sf.spice
.include fixture.inc
.param prf=-30 frf=1e9
.param arf={2*sqrt(2*50*1e-3*10**(prf/10))}
vrf rfs 0 dc 0 sin(0 {arf} {frf})
xbias  iref vbn vbg vsfb vbp vdd 0           bmx_bias
* the bias stacks' inner nodes near their level: Newton failed once without them (design notes N2)
.nodeset v(xbias.dm)=0.06 v(xbias.bc1)=0.12 v(xbias.bc2)=0.05
xlobuf lop lon logp logn vbn vdd 0           bmx_lobuf
xcore  vdd 0 rf vbg vbp logp logn ifp_c ifn_c bmx_core
xsfp   ifp_c ifp vsfb vbn vdd 0              bmx_sf
xsfn   ifn_c ifn vsfb vbn vdd 0              bmx_sf
.save v(ifp) v(ifn) v(ifp_c) v(ifn_c) v(xcore.g) v(xcore.tail)
.tran 5p 80n 0 5p
.control
run
set numdgt=15
set wr_singlescale
set wr_vecnames
linearize v(ifp) v(ifn) v(ifp_c) v(ifn_c) v(xcore.g) v(xcore.tail)
wrdata core.dat v(ifp) v(ifn) v(ifp_c) v(ifn_c) v(xcore.g) v(xcore.tail)
.endc
