* ota1: low-noise PMOS-input two-stage Miller OTA of the stage-1 band-pass
.subckt ota1 PLUS MINUS OUT VBP VDD VSS

* tail, 38 units, 37 uA (gm/ID 13, L 2u)
XMT TAIL VBP VDD VDD sg13_hv_pmos w=380u l=2u ng=38

* input pair, four instances a side for a common-centroid layout (gm/ID 20, L 1u)
* Bulks sit on the tail to drop the body effect at 2.7 V. PLUS drives the output side
* because the second stage inverts. L stays at 1u because the gate-induced noise of these
* wide devices is a quarter of their noise power at 210 kHz and grows with gate area.
XM1A X PLUS TAIL TAIL sg13_hv_pmos w=120u l=1u ng=12
XM1B X PLUS TAIL TAIL sg13_hv_pmos w=120u l=1u ng=12
XM1C X PLUS TAIL TAIL sg13_hv_pmos w=120u l=1u ng=12
XM1D X PLUS TAIL TAIL sg13_hv_pmos w=120u l=1u ng=12
XM2A D2 MINUS TAIL TAIL sg13_hv_pmos w=120u l=1u ng=12
XM2B D2 MINUS TAIL TAIL sg13_hv_pmos w=120u l=1u ng=12
XM2C D2 MINUS TAIL TAIL sg13_hv_pmos w=120u l=1u ng=12
XM2D D2 MINUS TAIL TAIL sg13_hv_pmos w=120u l=1u ng=12

* mirror load (gm/ID 8, L 8u)
* Long so that its thermal and 1/f noise add little to the pair's. At w=8u its gate sat
* 0.7 V above X at 125 C, M4 left saturation, and under stage 1's 80 kohm load the lost
* gain cost the band-pass its Q. The doubled width drops the gate to 0.97 V.
XM3 D2 D2 VSS VSS sg13_hv_nmos w=16u l=8u ng=4
XM4 X D2 VSS VSS sg13_hv_nmos w=16u l=8u ng=4

* output stage, 10 units of load (gm/ID 18 for M6, L 1u)
XM6 OUT X VSS VSS sg13_hv_nmos w=36u l=1u ng=4
XM7 OUT VBP VDD VDD sg13_hv_pmos w=100u l=2u ng=10

* Miller compensation, 1.35 pF with a 15 kohm nulling resistor
XRZ X Z VSS rppd w=0.5u l=29u b=0
XCC Z OUT cap_cmim w=30u l=30u
.ends ota1
