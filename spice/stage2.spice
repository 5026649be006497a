* stage2: non-inverting second stage, unity gain at DC through the coupling capacitor

.subckt stage2_loop IN OA FB VBP VDD VSS rf=582u
XOTA IN G OA VBP VDD VSS ota2

* feedback, G2 = 1 + rf/l(XRG)
* G2 follows stage 1's gain, so each top level sets rf, 584u per unit of G2 - 1. The
* default is the Sallen-Key's.
XRF FB G VSS rppd w=0.5u l={rf} b=0
XRG G C VSS rppd w=0.5u l=584u b=0

* coupling to VSS, 33 pF with 300 kohm puts the corner at 16 kHz
XCC C VSS cap_cmim w=148u l=148u

Cw_G G VSS 3f
Cw_C C VSS 5f
.ends stage2_loop

.subckt stage2 IN OUT VBP VDD VSS rf=582u
XLOOP IN OUT OUT VBP VDD VSS stage2_loop rf={rf}
.ends stage2
