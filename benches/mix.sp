* BOUMIX mix: the whole mixer, -30 dBm at 1 GHz
.include ../netlist/bmx_top.spice
.include fixture.inc
xdut vdd 0 iref rf lop lon ifp ifn bmx_top
* VBN and VBG near IREF's level: at -40 C gmin stepping can find VBG singular (design notes R4)
.nodeset v(xdut.vbn)=0.5 v(xdut.vbg)=0.5
.include mix_body.inc
