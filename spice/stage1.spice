* stage1: Sallen-Key band-pass of MP against MN with a capacitive gain of 7

.subckt stage1_loop MP MN OA FB T3 T2 T1 T0 VBP VDD VSS
XOTA P M OA VBP VDD VSS ota1

* input and feedback resistors, 10 and 80 kohm
* The bridge leg and switch (about 5.25 kohm) add to R1 off chip. A larger on-chip share
* costs noise, a smaller one Q and G1 at the rppd corners.
XR1 MP X VSS rppd w=1u l=38.65u b=0
XR3 X FB VSS rppd w=1u l=311.1u b=0

* plus-input return to MN, 80 kohm
XR2 P MN VSS rppd w=1u l=311.1u b=0

* shunt (8.4 pF) and series (15.3 pF) capacitors at code 0
* Code 0 sits about 30% above 210 kHz at typical, so the trim reaches 210 kHz at both
* cap_cmim and rppd corners with the switch and ota1 pulling the centre down.
XC1 X MN cap_cmim w=74.9u l=74.9u
XC2A P X cap_cmim w=71.4u l=71.4u
XC2B P X cap_cmim w=71.4u l=71.4u

* trim, 6% of the code-0 capacitance on each capacitor per LSB
XTRIM X MN P X T3 T2 T1 T0 VSS trimbank

* gain divider, one unit over six
* Capacitive, so it adds no noise at the chop frequency.
XCF FB M cap_cmim w=53.2u l=53.2u
XCGA M MN cap_cmim w=53.2u l=53.2u
XCGB M MN cap_cmim w=53.2u l=53.2u
XCGC M MN cap_cmim w=53.2u l=53.2u
XCGD M MN cap_cmim w=53.2u l=53.2u
XCGE M MN cap_cmim w=53.2u l=53.2u
XCGF M MN cap_cmim w=53.2u l=53.2u

* DC path across the feedback unit, 6 x 500 kohm, so stage 1 has unity gain at DC
* Its 0.5 pF to the substrate makes it a distributed line at 210 kHz, which raises Q
* well above what an ideal 3 Mohm would give. The nodal model carries it as a ladder.
XRD1 FB D1 VSS rppd w=0.5u l=973u b=0
XRD2 D1 D2 VSS rppd w=0.5u l=973u b=0
XRD3 D2 D3 VSS rppd w=0.5u l=973u b=0
XRD4 D3 D4 VSS rppd w=0.5u l=973u b=0
XRD5 D4 D5 VSS rppd w=0.5u l=973u b=0
XRD6 D5 M VSS rppd w=0.5u l=973u b=0

Cw_X X VSS 10f
Cw_P P VSS 5f
Cw_M M VSS 5f
Cw_D1 D1 VSS 2f
Cw_D2 D2 VSS 2f
Cw_D3 D3 VSS 2f
Cw_D4 D4 VSS 2f
Cw_D5 D5 VSS 2f
.ends stage1_loop

.subckt stage1 MP MN OUT T3 T2 T1 T0 VBP VDD VSS
XLOOP MP MN OUT OUT T3 T2 T1 T0 VBP VDD VSS stage1_loop
.ends stage1
