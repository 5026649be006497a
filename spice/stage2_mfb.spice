* stage2_mfb: non-inverting second stage of the multiple-feedback variant

.subckt stage2_mfb_loop IN OA FB VBP VDD VSS
XOTA IN G OA VBP VDD VSS ota2
XNET FB G VSS stage2_mfb_network
.ends stage2_mfb_loop

.subckt stage2_mfb IN OUT VBP VDD VSS
XLOOP IN OUT OUT VBP VDD VSS stage2_mfb_loop
.ends stage2_mfb
