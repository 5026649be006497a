* stage2_mfb_network: feedback and coupling of the multiple-feedback variant's stage 2
.subckt stage2_mfb_network FB G VSS

* feedback, G2 = 1 + RF/RG = 1 + 13/8 = 2.625
* G2 is set at the middle of the corners' spread of the chain's gain. RF and RG are drawn as
* 13 and 8 equal units, interleaved, so the ratio holds with the contact heads. The unit
* length puts RF 0.22% above and RG 0.22% below 945 and 584 um in one piece.
XRF1 FB f1 VSS rppd w=0.5u l=72.6u b=0
XRF2 f1 f2 VSS rppd w=0.5u l=72.6u b=0
XRF3 f2 f3 VSS rppd w=0.5u l=72.6u b=0
XRF4 f3 f4 VSS rppd w=0.5u l=72.6u b=0
XRF5 f4 f5 VSS rppd w=0.5u l=72.6u b=0
XRF6 f5 f6 VSS rppd w=0.5u l=72.6u b=0
XRF7 f6 f7 VSS rppd w=0.5u l=72.6u b=0
XRF8 f7 f8 VSS rppd w=0.5u l=72.6u b=0
XRF9 f8 f9 VSS rppd w=0.5u l=72.6u b=0
XRF10 f9 f10 VSS rppd w=0.5u l=72.6u b=0
XRF11 f10 f11 VSS rppd w=0.5u l=72.6u b=0
XRF12 f11 f12 VSS rppd w=0.5u l=72.6u b=0
XRF13 f12 G VSS rppd w=0.5u l=72.6u b=0
XRG1 G g1 VSS rppd w=0.5u l=72.6u b=0
XRG2 g1 g2 VSS rppd w=0.5u l=72.6u b=0
XRG3 g2 g3 VSS rppd w=0.5u l=72.6u b=0
XRG4 g3 g4 VSS rppd w=0.5u l=72.6u b=0
XRG5 g4 g5 VSS rppd w=0.5u l=72.6u b=0
XRG6 g5 g6 VSS rppd w=0.5u l=72.6u b=0
XRG7 g6 g7 VSS rppd w=0.5u l=72.6u b=0
XRG8 g7 C VSS rppd w=0.5u l=72.6u b=0

* coupling to VSS, 33 pF with 300 kohm puts the corner at 16 kHz
* Four MIMs of 74 um, since the kit allows 5625 um2 a device.
XCCA C VSS cap_cmim w=74u l=74u
XCCB C VSS cap_cmim w=74u l=74u
XCCC C VSS cap_cmim w=74u l=74u
XCCD C VSS cap_cmim w=74u l=74u
.ends stage2_mfb_network
