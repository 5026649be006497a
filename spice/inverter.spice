* inverter: unity-gain inverting copy of S2 about VCM

.subckt inverter_loop IN OA FB VCM VBP VDD VSS
XOTA VCM M OA VBP VDD VSS ota2

* equal arms, 500 kohm each, so S2 sees a light load
XRIN IN M VSS rppd w=0.5u l=973u b=0
XRF FB M VSS rppd w=0.5u l=973u b=0

* Equal capacitors across both arms keep the gain at exactly -1 and swamp the
* capacitance on M, whose pole with the 250 kohm of the arms would sit near the
* loop crossover.
XCIN IN M cap_cmim w=8.2u l=8.2u
XCF FB M cap_cmim w=8.2u l=8.2u

Cw_M M VSS 3f
.ends inverter_loop

.subckt inverter IN OUT VCM VBP VDD VSS
XLOOP IN OUT OUT VCM VBP VDD VSS inverter_loop
.ends inverter
