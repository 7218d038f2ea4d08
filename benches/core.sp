* BOUMIX core: the drawn core alone (bmx_core, extracted), driven as in the whole mixer
* The blocks around it are the whole mixer's own schematics, instanced as netlist/bmx_top.spice does:
* bmx_bias mirrors the bench's 100 uA into VBG, VBN and VSFB; bmx_lobuf drives LOGP/LOGN from a 0 dBm
* per side 900 MHz LO behind 50 ohm and sets the switch gates' bias; the two bmx_sf followers load IFP_C and
* IFN_C as in the mixer and drive the specification's IF load (2 kohm differential, 0.3 pF a side).
* RF -30 dBm at 1 GHz from 50 ohm into RF; supply, IREF, LO drive and IF load from the fixture.
* Prints (measure/post.py core, FFT over two whole 10 ns IF periods after 60 ns of settling): cg_ifc_db (the
* differential IF at IFP_C, IFN_C over v(G), the row core_cg), cg_db (at the follower outputs), tail_min,
* tail_on, ifc_swing and ifc_trough. Probes only nets labelled in the drawn core (G, TAIL, IFP_C, IFN_C).
.include ../build/xschem/bmx_bias.spice
.include ../build/xschem/bmx_lobuf.spice
.include ../build/xschem/bmx_sf.spice
.include fixture.inc
.param prf=-30 frf=1e9
.param arf={2*sqrt(2*50*1e-3*10**(prf/10))}
vrf rfs 0 dc 0 sin(0 {arf} {frf})
xbias  iref vbn vbg vsfb vbp vdd 0           bmx_bias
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
