* BOUMIX mix_sch: mix on the core's schematic
.include ../netlist/bmx_top_sch.spice
.include fixture.inc
xdut vdd 0 iref rf lop lon ifp ifn bmx_top_sch
* VBN and VBG near IREF's level: at -40 C gmin stepping can find VBG singular (design notes R4)
.nodeset v(xdut.vbn)=0.5 v(xdut.vbg)=0.5
* the bias stacks' inner nodes near their level: Newton failed once without them (design notes N2)
.nodeset v(xdut.xbias.dm)=0.06 v(xdut.xbias.bc1)=0.12 v(xdut.xbias.bc2)=0.05
.include mix_body.inc
