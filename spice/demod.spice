* Output demodulator: four transmission gates on the chopper phases
.subckt demod A B OUTP OUTN P1 P1B P2 P2B VDD VSS

* Transmission gates stay under 4 kohm for signals within 0.4 V of VDD/2 from 2.7 V up,
* hot and cold. Against the 500 kohm low-pass arms that is negligible.

* P1: straight through
XNa1 A P1 OUTP VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPa1 A P1B OUTP VDD sg13_hv_pmos w=4u l=0.4u ng=1
XNb1 B P1 OUTN VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPb1 B P1B OUTN VDD sg13_hv_pmos w=4u l=0.4u ng=1

* P2: crossed
XNa2 A P2 OUTN VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPa2 A P2B OUTN VDD sg13_hv_pmos w=4u l=0.4u ng=1
XNb2 B P2 OUTP VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPb2 B P2B OUTP VDD sg13_hv_pmos w=4u l=0.4u ng=1
.ends demod
