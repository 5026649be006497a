* stage1_mfb: multiple-feedback band-pass of MP against MN, inverting

* The loop is opened behind the isolation resistor (OA to FB), so S1 is the network's own
* output and stage 2 sees no lead from the resistor.
.subckt stage1_mfb_loop MP MN OA FB T3 T2 T1 T0 VBP VDD VSS
XOTA MN M O VBP VDD VSS ota1

* input resistor, 6 kohm behind the bridge leg and switch
* G1 and f0 follow the whole input resistance, and the leg tracks neither rppd nor the
* tester. With 4 kohm on chip a bridge 10% high cost 1.2 dB hot. More on chip costs noise
* and, with the higher impedances it brings, phase margin in ota1's loop.
XR1 MP X VSS rppd w=1u l=23.08u b=0

* output isolation, 12 kohm
* The network feeds back most of ota1's output above 10 MHz, and the trimmed capacitors
* load it with up to 7 pF. Without this resistor ota1's loop kept only 47 deg at -40 C with
* the trim at code 15. ota1 itself is left as the Sallen-Key needs it.
XRO O OA VSS rppd w=1u l=46.43u b=0

* feedback resistor, 425 kohm, sets Q near 3 with R1 and the leg
XR3 M FB VSS rppd w=0.5u l=830.7u b=0

* C1 (10.1 pF, X to M) and C2 (5.5 pF, X to S1) at code 0
* C1/C2 is the trimbank's unit ratio, so every bit moves both by the same fraction and Q
* and G1 stay put over the code.
XC1A X M cap_cmim w=58.0u l=58.0u
XC1B X M cap_cmim w=58.0u l=58.0u
XC2 X FB cap_cmim w=60.7u l=60.7u

* trim, 0.64 pF on C1 and 0.35 pF on C2 per LSB, switches on the low-impedance side
XTRIM X FB X M T3 T2 T1 T0 VSS trimbank ua=15.2u ub=20.5u

Cw_X X VSS 10f
Cw_M M VSS 5f
Cw_O O VSS 5f
.ends stage1_mfb_loop

.subckt stage1_mfb MP MN OUT T3 T2 T1 T0 VBP VDD VSS
XLOOP MP MN OUT OUT T3 T2 T1 T0 VBP VDD VSS stage1_mfb_loop
.ends stage1_mfb
