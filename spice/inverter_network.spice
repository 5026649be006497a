* inverter_network: arms and capacitors of the unity-gain inverting copy
.subckt inverter_network IN M FB VSS

* equal arms, 500 kohm each, so S2 sees a light load
XRIN IN M VSS rppd w=0.5u l=973u b=0
XRF FB M VSS rppd w=0.5u l=973u b=0

* Equal capacitors across both arms keep the gain at exactly -1 and swamp the
* capacitance on M, whose pole with the 250 kohm of the arms would sit near the
* loop crossover.
XCIN IN M cap_cmim w=8.2u l=8.2u
XCF FB M cap_cmim w=8.2u l=8.2u

.ends inverter_network
