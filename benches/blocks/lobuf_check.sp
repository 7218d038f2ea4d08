lobuf_check: bmx_lobuf driven as the specification's LO, loading the switch pair and a sink of (1 - k) I_D
* 50 ns settling (R_GB*C_LO is 10.5 ns), then 10 whole LO periods
.include build/xschem/bmx_sw.spice
.include build/xschem/bmx_lobuf.spice

Vdd vdd 0 {vdd}
* the block's own supply, through a 0 V meter
Vlob vdd vdd_lob 0

* LO sources behind 50 ohm
Vlop slop 0 SIN(0 0.632 900MEG 0 0 0)
Vlon slon 0 SIN(0 0.632 900MEG 0 0 180)
Rslop slop LOP 50
Rslon slon LON 50

* VBN fixture (bmx_bias's diode stack)
Ibn vdd VBN 100u
XMbna VBN VBN bnm 0 sg13_lv_nmos w=20u l=0.26u ng=5 m=1
XMbnb bnm VBN 0 0 sg13_lv_nmos w=16u l=0.26u ng=4 m=1
Cbn VBN 0 10p

Xdut LOP LON LOGP LOGN VBN vdd_lob 0 bmx_lobuf

* next stage: the switch pair, its loads and a sink of (1 - k) I_D, 2.0 mA
Xsw OUTP OUTN LOGP LOGN TAIL 0 bmx_sw
Rdp vdd OUTP 303
Rdn vdd OUTN 303
Iref vdd NREF 100u
XMref NREF NREF 0 0 sg13_lv_nmos w=8u l=0.26u ng=2 m=1
Cref NREF 0 10p
XMsink TAIL NREF 0 0 sg13_lv_nmos w=160u l=0.26u ng=40 m=1

* derived waveforms: block current in mA; switch currents from the drain resistors; 1 while both
* switches carry more than 10 % of the instantaneous I_D (their sum), else 0
Bilob ilob 0 V = i(Vlob)*1000
Bisp isp 0 V = (v(vdd)-v(OUTP))/303
Bisn isn 0 V = (v(vdd)-v(OUTN))/303
Bx xon 0 V = u(v(isp)-0.1*(v(isp)+v(isn))) * u(v(isn)-0.1*(v(isp)+v(isn)))

.save v(LOGP) v(LOGN) v(TAIL) v(ilob) v(isp) v(isn) v(xon) v(xdut.V_GB) v(xdut.VRT)
.tran 5p 61.111n 0 5p

.meas tran i_lobuf_ma avg v(ilob) from=50n to=61.111n
.meas tran vgb avg v(xdut.V_GB) from=50n to=61.111n
.meas tran vtgt avg v(xdut.VRT) from=50n to=61.111n
.meas tran logp_max max v(LOGP) from=50n to=61.111n
.meas tran logp_min min v(LOGP) from=50n to=61.111n
.meas tran amp_logp param='(logp_max-logp_min)/2'
.meas tran cross_share avg v(xon) from=50n to=61.111n
.meas tran tail_min min v(TAIL) from=50n to=61.111n
.meas tran tail_on max v(TAIL) from=50n to=61.111n
.meas tran id_ma avg par('(v(isp)+v(isn))*1000') from=50n to=61.111n
.end
