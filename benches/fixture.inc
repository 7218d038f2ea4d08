* BOUMIX bench fixture: supply, reference current, LO drive, RF source resistance, IF load
vdd vdd 0 {vdd}
* reference current into IREF
iref vdd iref 100u
* the first Newton step at -40 C finds the bias diode off and IREF, VBN and VBG floating ('singular matrix',
* DR-14): start IREF near the diode's V_GS (0.47 V at tt, 27 C)
.nodeset v(iref)=0.5
* LO, RF source resistance and IF load, the LO running from t = 0
.param t_on=0
.include ports.inc
