* no VSS port: the resistor bodies are tied to their own end VDD
.subckt tload VDD OUTP OUTN
XR_LP VDD OUTP VDD rppd w=4e-6 l=3.84e-6 m=1 b=0
XR_LN VDD OUTN VDD rppd w=4e-6 l=3.84e-6 m=1 b=0
XC_X OUTP OUTN cap_cmim w=10e-6 l=10e-6 m=1
.ends
