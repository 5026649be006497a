* stage1_mfb_network: resistors, capacitors and trim of the multiple-feedback band-pass
.subckt stage1_mfb_network MP MN M O OA FB T3 T2 T1 T0 VSS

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
* Drawn as 16 straight units in series. The unit length counts their contact heads, so the
* total is that of 830.7 um in one piece.
XR3_1 FB r3_1 VSS rppd w=0.5u l=51.66u b=0
XR3_2 r3_1 r3_2 VSS rppd w=0.5u l=51.66u b=0
XR3_3 r3_2 r3_3 VSS rppd w=0.5u l=51.66u b=0
XR3_4 r3_3 r3_4 VSS rppd w=0.5u l=51.66u b=0
XR3_5 r3_4 r3_5 VSS rppd w=0.5u l=51.66u b=0
XR3_6 r3_5 r3_6 VSS rppd w=0.5u l=51.66u b=0
XR3_7 r3_6 r3_7 VSS rppd w=0.5u l=51.66u b=0
XR3_8 r3_7 r3_8 VSS rppd w=0.5u l=51.66u b=0
XR3_9 r3_8 r3_9 VSS rppd w=0.5u l=51.66u b=0
XR3_10 r3_9 r3_10 VSS rppd w=0.5u l=51.66u b=0
XR3_11 r3_10 r3_11 VSS rppd w=0.5u l=51.66u b=0
XR3_12 r3_11 r3_12 VSS rppd w=0.5u l=51.66u b=0
XR3_13 r3_12 r3_13 VSS rppd w=0.5u l=51.66u b=0
XR3_14 r3_13 r3_14 VSS rppd w=0.5u l=51.66u b=0
XR3_15 r3_14 r3_15 VSS rppd w=0.5u l=51.66u b=0
XR3_16 r3_15 M VSS rppd w=0.5u l=51.66u b=0

* C1 (10.1 pF, X to M) and C2 (5.5 pF, X to S1) at code 0
* C1/C2 is the trim units' ratio, so every bit moves both by the same fraction and Q
* and G1 stay put over the code.
XC1A X M cap_cmim w=58.0u l=58.0u
XC1B X M cap_cmim w=58.0u l=58.0u
XC2 X FB cap_cmim w=60.7u l=60.7u

* MN held at the loop's crossover, 2 pF
* ota1's plus input sits on MN behind the bridge leg and switch, and through the input pair's
* gate capacitance MN followed M near 15 MHz. With 10 kohm legs the loop kept only 46 deg
* hot at low R and C. With this capacitor every loop keeps 50 deg up to 20 kohm legs.
XCMN MN VSS cap_cmim w=36.5u l=36.5u

* trim, 0.64 pF on C1 (B units) and 0.35 pF on C2 (A units) per LSB
* Each unit is 6.3% of its code-0 capacitor. The switches sit on the low-impedance side
* (M and FB), and their width follows the bit, so on-resistance against the bit's
* capacitance stays near 3 ns.
XTCA0 X A0 cap_cmim w=15.2u l=15.2u
XTSA0 A0 T0 FB VSS sg13_hv_nmos w=2u l=0.45u ng=1
XTCB0 X B0 cap_cmim w=20.5u l=20.5u
XTSB0 B0 T0 M VSS sg13_hv_nmos w=2u l=0.45u ng=1

XTCA1a X A1 cap_cmim w=15.2u l=15.2u
XTCA1b X A1 cap_cmim w=15.2u l=15.2u
XTSA1 A1 T1 FB VSS sg13_hv_nmos w=4u l=0.45u ng=2
XTCB1a X B1 cap_cmim w=20.5u l=20.5u
XTCB1b X B1 cap_cmim w=20.5u l=20.5u
XTSB1 B1 T1 M VSS sg13_hv_nmos w=4u l=0.45u ng=2

XTCA2a X A2 cap_cmim w=15.2u l=15.2u
XTCA2b X A2 cap_cmim w=15.2u l=15.2u
XTCA2c X A2 cap_cmim w=15.2u l=15.2u
XTCA2d X A2 cap_cmim w=15.2u l=15.2u
XTSA2 A2 T2 FB VSS sg13_hv_nmos w=8u l=0.45u ng=4
XTCB2a X B2 cap_cmim w=20.5u l=20.5u
XTCB2b X B2 cap_cmim w=20.5u l=20.5u
XTCB2c X B2 cap_cmim w=20.5u l=20.5u
XTCB2d X B2 cap_cmim w=20.5u l=20.5u
XTSB2 B2 T2 M VSS sg13_hv_nmos w=8u l=0.45u ng=4

XTCA3a X A3 cap_cmim w=15.2u l=15.2u
XTCA3b X A3 cap_cmim w=15.2u l=15.2u
XTCA3c X A3 cap_cmim w=15.2u l=15.2u
XTCA3d X A3 cap_cmim w=15.2u l=15.2u
XTCA3e X A3 cap_cmim w=15.2u l=15.2u
XTCA3f X A3 cap_cmim w=15.2u l=15.2u
XTCA3g X A3 cap_cmim w=15.2u l=15.2u
XTCA3h X A3 cap_cmim w=15.2u l=15.2u
XTSA3 A3 T3 FB VSS sg13_hv_nmos w=16u l=0.45u ng=8
XTCB3a X B3 cap_cmim w=20.5u l=20.5u
XTCB3b X B3 cap_cmim w=20.5u l=20.5u
XTCB3c X B3 cap_cmim w=20.5u l=20.5u
XTCB3d X B3 cap_cmim w=20.5u l=20.5u
XTCB3e X B3 cap_cmim w=20.5u l=20.5u
XTCB3f X B3 cap_cmim w=20.5u l=20.5u
XTCB3g X B3 cap_cmim w=20.5u l=20.5u
XTCB3h X B3 cap_cmim w=20.5u l=20.5u
XTSB3 B3 T3 M VSS sg13_hv_nmos w=16u l=0.45u ng=8

.ends stage1_mfb_network
