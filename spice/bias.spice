* bias: reference mirrors, VBP1 and VBP2 bias units, VCM divider
.subckt bias IREF VBP1 VBP2 VCM VDD VSS

* NMOS input, self-cascode (lower gm/ID 5 at L 8u, upper gm/ID 14 at L 2u)
* The lower device is 8 times weaker and runs just below saturation, held there by
* the upper one. No cascode bias line is needed, so the block has no second stable
* state and needs no start-up circuit.
XMN0 X0 IREF VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XMNC0 IREF IREF X0 VSS sg13_hv_nmos w=4u l=2u ng=1

* NMOS outputs, one composite device per PMOS unit
XMN1 X1 IREF VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XMNC1 VBP1 IREF X1 VSS sg13_hv_nmos w=4u l=2u ng=1
XMN2 X2 IREF VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XMNC2 VBP2 IREF X2 VSS sg13_hv_nmos w=4u l=2u ng=1

* PMOS bias units, 1 uA each (gm/ID 13, L 2u)
* They get no cascode because their copies in the OTAs cannot have one at 2.7 V.
* The unit's gm*ro near 2000 keeps the copy error within 2% over supply anyway.
XMP1 VBP1 VBP1 VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XMP2 VBP2 VBP2 VDD VDD sg13_hv_pmos w=10u l=2u ng=1

* bias line decoupling to VDD
XCB1 VBP1 VDD cap_cmim w=36u l=36u
XCB2 VBP2 VDD cap_cmim w=26u l=26u

* VCM divider, 8 x 250 kohm
XRU1 VDD U1 VSS rppd w=0.5u l=487u b=0
XRU2 U1 U2 VSS rppd w=0.5u l=487u b=0
XRU3 U2 U3 VSS rppd w=0.5u l=487u b=0
XRU4 U3 VCM VSS rppd w=0.5u l=487u b=0
XRL1 VCM L3 VSS rppd w=0.5u l=487u b=0
XRL2 L3 L2 VSS rppd w=0.5u l=487u b=0
XRL3 L2 L1 VSS rppd w=0.5u l=487u b=0
XRL4 L1 VSS VSS rppd w=0.5u l=487u b=0

* VCM filter, 5 pF to each rail so VCM follows VDD/2 at all frequencies
XCV1 VCM VSS cap_cmim w=58u l=58u
XCV2 VCM VDD cap_cmim w=58u l=58u
.ends bias
