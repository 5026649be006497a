* stage2: non-inverting second stage of the Sallen-Key variant, unity gain at DC through the
* coupling capacitor

.subckt stage2_loop IN OA FB VBP VDD VSS
XOTA IN G OA VBP VDD VSS ota2

* feedback, G2 = 1 + l(XRF)/l(XRG) = 2.00
XRF FB G VSS rppd w=0.5u l=582u b=0
XRG G C VSS rppd w=0.5u l=584u b=0

* coupling to VSS, 33 pF with 300 kohm puts the corner at 16 kHz
XCC C VSS cap_cmim w=148u l=148u

Cw_G G VSS 3f
Cw_C C VSS 5f
.ends stage2_loop

.subckt stage2 IN OUT VBP VDD VSS
XLOOP IN OUT OUT VBP VDD VSS stage2_loop
.ends stage2
