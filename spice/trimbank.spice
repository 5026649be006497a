* trimbank: binary-weighted band-pass trim, equal shares on both filter capacitors per bit
.subckt trimbank XA YA XB YB T3 T2 T1 T0 VSS ua=18.8u ub=25.3u

* unit sides, 0.53 pF (A) and 0.96 pF (B) by default
* Each stage 1 sets them to 6.3% of its own code-0 capacitors, so both variants trim in
* steps of the same share of their capacitance.

* Switch width follows the bit, so on-resistance against the bit's capacitance stays
* near 3 ns. The TRIM level of VDD gives each switch about VDD/2 of gate drive over the
* filter's common mode.

* bit 0, 1 unit a side
XCA0 XA A0 cap_cmim w={ua} l={ua}
XSA0 A0 T0 YA VSS sg13_hv_nmos w=2u l=0.45u ng=1
XCB0 XB B0 cap_cmim w={ub} l={ub}
XSB0 B0 T0 YB VSS sg13_hv_nmos w=2u l=0.45u ng=1

* bit 1, 2 units a side
XCA1a XA A1 cap_cmim w={ua} l={ua}
XCA1b XA A1 cap_cmim w={ua} l={ua}
XSA1 A1 T1 YA VSS sg13_hv_nmos w=4u l=0.45u ng=2
XCB1a XB B1 cap_cmim w={ub} l={ub}
XCB1b XB B1 cap_cmim w={ub} l={ub}
XSB1 B1 T1 YB VSS sg13_hv_nmos w=4u l=0.45u ng=2

* bit 2, 4 units a side
XCA2a XA A2 cap_cmim w={ua} l={ua}
XCA2b XA A2 cap_cmim w={ua} l={ua}
XCA2c XA A2 cap_cmim w={ua} l={ua}
XCA2d XA A2 cap_cmim w={ua} l={ua}
XSA2 A2 T2 YA VSS sg13_hv_nmos w=8u l=0.45u ng=4
XCB2a XB B2 cap_cmim w={ub} l={ub}
XCB2b XB B2 cap_cmim w={ub} l={ub}
XCB2c XB B2 cap_cmim w={ub} l={ub}
XCB2d XB B2 cap_cmim w={ub} l={ub}
XSB2 B2 T2 YB VSS sg13_hv_nmos w=8u l=0.45u ng=4

* bit 3, 8 units a side
XCA3a XA A3 cap_cmim w={ua} l={ua}
XCA3b XA A3 cap_cmim w={ua} l={ua}
XCA3c XA A3 cap_cmim w={ua} l={ua}
XCA3d XA A3 cap_cmim w={ua} l={ua}
XCA3e XA A3 cap_cmim w={ua} l={ua}
XCA3f XA A3 cap_cmim w={ua} l={ua}
XCA3g XA A3 cap_cmim w={ua} l={ua}
XCA3h XA A3 cap_cmim w={ua} l={ua}
XSA3 A3 T3 YA VSS sg13_hv_nmos w=16u l=0.45u ng=8
XCB3a XB B3 cap_cmim w={ub} l={ub}
XCB3b XB B3 cap_cmim w={ub} l={ub}
XCB3c XB B3 cap_cmim w={ub} l={ub}
XCB3d XB B3 cap_cmim w={ub} l={ub}
XCB3e XB B3 cap_cmim w={ub} l={ub}
XCB3f XB B3 cap_cmim w={ub} l={ub}
XCB3g XB B3 cap_cmim w={ub} l={ub}
XCB3h XB B3 cap_cmim w={ub} l={ub}
XSB3 B3 T3 YB VSS sg13_hv_nmos w=16u l=0.45u ng=8

Cw_A0 A0 VSS 1f
Cw_B0 B0 VSS 1f
Cw_A1 A1 VSS 2f
Cw_B1 B1 VSS 2f
Cw_A2 A2 VSS 3f
Cw_B2 B2 VSS 3f
Cw_A3 A3 VSS 4f
Cw_B3 B3 VSS 4f
.ends trimbank
