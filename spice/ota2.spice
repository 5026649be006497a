* ota2: PMOS-input two-stage Miller OTA, 2 uA tail and 4 uA output stage
.subckt ota2 PLUS MINUS OUT VBP VDD VSS

* tail, 2 units (gm/ID 13, L 2u)
XMT TAIL VBP VDD VDD sg13_hv_pmos w=20u l=2u ng=2

* input pair, two instances a side for a common-centroid layout (gm/ID 19, L 1u)
* Bulks sit on the tail to drop the body effect. PLUS drives the output side because the
* second stage inverts.
XM1A D1 MINUS TAIL TAIL sg13_hv_pmos w=10u l=1u ng=1
XM1B D1 MINUS TAIL TAIL sg13_hv_pmos w=10u l=1u ng=1
XM2A X PLUS TAIL TAIL sg13_hv_pmos w=10u l=1u ng=1
XM2B X PLUS TAIL TAIL sg13_hv_pmos w=10u l=1u ng=1

* mirror load (gm/ID 11, L 2u)
XM3 D1 D1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XM4 X D1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1

* output stage, 4 units of load (gm/ID 11 for M6, L 2u)
XM6 OUT X VSS VSS sg13_hv_nmos w=8u l=2u ng=4
XM7 OUT VBP VDD VDD sg13_hv_pmos w=40u l=2u ng=4

* Miller compensation, 0.34 pF with a 51 kohm nulling resistor
* Rz sits on the X side because with it on OUT the operating point at fast_hot
* met a singular matrix at the middle node.
XRZ X Z VSS rppd w=0.5u l=100u b=0
XCC Z OUT cap_cmim w=15u l=15u
.ends ota2
