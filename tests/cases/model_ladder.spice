* RLC ladder of kit devices between the ports (a test network, not a block)
.subckt lna RFIN RFOUT IBIAS VDD VSS
XC1 RFIN a cap_cmim w=30e-6 l=30e-6 m=1
XL1 a b VSS inductor w=8e-6 s=2.1e-6 d=80e-6 nr_r=2 m=1
XR1 b VSS VSS rppd w=2e-6 l=1.5e-6 m=1 b=0
XC2 b VSS cap_cmim w=12e-6 l=12e-6 m=1
XR2 b c VSS rppd w=2e-6 l=0.2e-6 m=1 b=0
XL2 c VSS VSS inductor w=6e-6 s=2.1e-6 d=70e-6 nr_r=3 m=1
XC3 c RFOUT cap_cmim w=30e-6 l=30e-6 m=1
* IBIAS needs a DC path
XRbias IBIAS VSS VSS rppd w=1e-6 l=20e-6 m=1 b=0
.ends
