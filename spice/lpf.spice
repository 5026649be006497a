* lpf: differential RC low-pass, 10 kHz corner with 2 pF on each output
.subckt lpf INP INN OUTP OUTN VSS

* series arms, 4 x 117 kohm each
XRP1 INP P1 VSS rppd w=0.5u l=227u b=0
XRP2 P1 P2 VSS rppd w=0.5u l=227u b=0
XRP3 P2 P3 VSS rppd w=0.5u l=227u b=0
XRP4 P3 OUTP VSS rppd w=0.5u l=227u b=0
XRN1 INN N1 VSS rppd w=0.5u l=227u b=0
XRN2 N1 N2 VSS rppd w=0.5u l=227u b=0
XRN3 N2 N3 VSS rppd w=0.5u l=227u b=0
XRN4 N3 OUTN VSS rppd w=0.5u l=227u b=0

* differential capacitor, 16 pF as two halves with opposite plates on each side
XCA OUTP OUTN cap_cmim w=73u l=73u
XCB OUTN OUTP cap_cmim w=73u l=73u

.ends lpf
