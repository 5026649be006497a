* stage2_mfb_network: feedback and coupling of the multiple-feedback variant's stage 2
.subckt stage2_mfb_network FB G VSS

* feedback, G2 = 1 + l(XRF)/l(XRG) = 2.62
* G2 is set at the middle of the corners' spread of the chain's gain.
XRF FB G VSS rppd w=0.5u l=945u b=0
XRG G C VSS rppd w=0.5u l=584u b=0

* coupling to VSS, 33 pF with 300 kohm puts the corner at 16 kHz
XCC C VSS cap_cmim w=148u l=148u

Cw_G G VSS 3f
Cw_C C VSS 5f
.ends stage2_mfb_network
