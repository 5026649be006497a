* stage1: Sallen-Key band-pass of MP against MN with a capacitive gain of 5

.subckt stage1_loop MP MN OA FB T3 T2 T1 T0 VBP VDD VSS
XOTA P M OA VBP VDD VSS ota1

* input and feedback resistors, 12.2 and 64.6 kohm
XR1 MP X VSS rppd w=1u l=46.9u b=0 m=1
XR3 X FB VSS rppd w=1u l=249.7u b=0 m=1

* plus-input return, 109 kohm
XR2 P MN VSS rppd w=1u l=421.5u b=0 m=1

* shunt (6.9 pF) and series (16.9 pF) capacitors at code 0
XC1 X MN cap_cmim w=67.8u l=67.8u m=1
XC2A P X cap_cmim w=75u l=75u m=1
XC2B P X cap_cmim w=75u l=75u m=1

* trim adds 3.1% of the mid-code value to each per LSB
XTRIM X MN P X T3 T2 T1 T0 VSS trimbank

* gain divider, one unit over four
XCF FB M cap_cmim w=53.2u l=53.2u m=1
XCGA M MN cap_cmim w=53.2u l=53.2u m=1
XCGB M MN cap_cmim w=53.2u l=53.2u m=1
XCGC M MN cap_cmim w=53.2u l=53.2u m=1
XCGD M MN cap_cmim w=53.2u l=53.2u m=1

* DC path across the feedback unit, 6 x 500 kohm, so stage 1 has unity gain at DC
XRD1 FB D1 VSS rppd w=0.5u l=973u b=0 m=1
XRD2 D1 D2 VSS rppd w=0.5u l=973u b=0 m=1
XRD3 D2 D3 VSS rppd w=0.5u l=973u b=0 m=1
XRD4 D3 D4 VSS rppd w=0.5u l=973u b=0 m=1
XRD5 D4 D5 VSS rppd w=0.5u l=973u b=0 m=1
XRD6 D5 M VSS rppd w=0.5u l=973u b=0 m=1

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
