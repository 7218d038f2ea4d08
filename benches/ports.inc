* BOUMIX bench ports: LO drive, RF source resistance and IF load of the whole mixer, shared by the benches that
* drive the whole mixer (through fixture.inc, or alone in startup); the block checks that drive one block alone
* (lobuf_check, bias_sf_check, sf_block) have their own. The LO starts at t_on: 0 in fixture.inc, after the supply
* ramp in startup.
* LO: 0 dBm per side into 50 ohm, a differential 900 MHz sinusoid. 0.632 V peak open circuit behind
* 50 ohm delivers 0.316 V peak (1 mW) into the buffer's 50 ohm termination.
.param flo=900e6 alo=0.6325
vlop lops 0 dc 0 sin(0 {alo} {flo} {t_on} 0 0)
vlon lons 0 dc 0 sin(0 {alo} {flo} {t_on} 0 180)
rlop lops lop 50
rlon lons lon 50
* RF port: 50 ohm source resistance
rrf rfs rf 50
* IF load: 2 kohm differential, 0.3 pF on each side
rifl ifp ifn 2k
cifp ifp 0 0.3p
cifn ifn 0 0.3p
