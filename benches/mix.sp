* BOUMIX mix: the whole mixer at 1 GHz RF (-30 dBm from 50 ohm), 900 MHz LO (0 dBm per side), IF into 2 kohm || 0.3 pF
* Prints (measure/post.py mix, FFT over two whole 10 ns IF periods after 60 ns of settling): cg_db (differential IF at
* the buffer output over v(G)), cg_ifc_db (at the core's IF nodes), power_mw, tail_min and tail_on (TAIL's least
* and most), sink_vds_margin (the follower sinks' V_DS - V_dsat, least of both sides), ifc_swing (peak swing on
* IFP_C about its mean), ifc_trough and the IF spectrum's main tones. It probes nets only (G, TAIL, IFP_C, IFN_C
* are labelled in the drawn core), so it runs on the extracted core as on the schematic; the figures inside the
* core's devices (I_D, M_GM's and the switches' margins) come from the headroom bench.
.include ../netlist/bmx_top.spice
.include fixture.inc
* the whole mixer, every block as transistors (the core as drawn, once it is)
xdut vdd 0 iref rf lop lon ifp ifn bmx_top
.include mix_body.inc
