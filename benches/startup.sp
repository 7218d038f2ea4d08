* BOUMIX startup: the whole mixer powered up from 0 V, then mix's gain once the bias has settled
.include ../netlist/bmx_top.spice
xdut vdd 0 iref rf lop lon ifp ifn bmx_top
* No .ic, .nodeset or uic: at t = 0 the supply and the reference are at 0, so the operating point is every node
* at 0 V, the switch replica's loop (M_RC, M_P1/M_P2, M_R, closed through V_GB) in its zero-current state.
* The supply ramps over 100 us, slow against every coupling of the LO buffer (C_LO into R_GB, about 10 ns by hand), so
* that no edge of it lifts V_GB through C_LO; the 100 uA reference follows it. The supply's last corner at t_on
* is a breakpoint, so that a step starts where the LO and RF start (a sine's delay sets none).
.param t_ramp=100u t_on=110u
.csparam t_ramp={t_ramp} t_on={t_on}
vdd vdd 0 pwl(0 0 {t_ramp} {vdd} {t_on} {vdd})
iref vdd iref pwl(0 0 {t_ramp} 100u)
* LO, RF source resistance and IF load as in mix (ports.inc), LO and RF started 10 us after the ramp ends
.include ports.inc
.param prf=-30 frf=1e9
.param arf={2*sqrt(2*50*1e-3*10**(prf/10))}
vrf rfs 0 dc 0 sin(0 {arf} {frf} {t_on})
* The solver's own steps (mix's 5 ps maximum over 110 us would be 22 million steps), held near mix's accuracy by
* a tight truncation error: at tt, 1.2 V this deck read 12.838 dB against mix's 12.844 dB, and a copy of it with
* ngspice's default trtol 12.782 dB (design notes S2).
.options trtol=0.1
.save v(vdd) v(ifp) v(ifn) v(xdut.xcore.g) v(xdut.xlobuf.v_gb) i(vdd)
.control
print t_ramp t_on > startup_times.txt
let t_stop = t_on + 80n
tran 5p $&t_stop 0 1u
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(ifp) v(ifn) v(xdut.xcore.g) v(xdut.xlobuf.v_gb) i(vdd)
.endc
