* BOUMIX mix: the whole mixer at 1 GHz RF (-30 dBm from 50 ohm), 900 MHz LO (0 dBm per side), IF into 2 kohm || 0.3 pF
* FFT over two whole 10 ns IF periods after 60 ns of settling (measure/post.py mix)
.include ../netlist/bmx_top.spice
.include fixture.inc
* the whole mixer, every block as transistors (the core as drawn, once it is)
xdut vdd 0 iref rf lop lon ifp ifn bmx_top
* VBN and VBG near IREF's level: at -40 C gmin stepping can find VBG singular (design notes R4)
.nodeset v(xdut.vbn)=0.5 v(xdut.vbg)=0.5
.include mix_body.inc
