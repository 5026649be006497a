* stage1_mfb: multiple-feedback band-pass of MP against MN, inverting

* The loop is opened behind the isolation resistor (OA to FB), so S1 is the network's own
* output and stage 2 sees no lead from the resistor.
.subckt stage1_mfb_loop MP MN OA FB T3 T2 T1 T0 VBP VDD VSS
XOTA MN M O VBP VDD VSS ota1
XNET MP MN M O OA FB T3 T2 T1 T0 VSS stage1_mfb_network

Cw_O O VSS 5f
.ends stage1_mfb_loop

.subckt stage1_mfb MP MN OUT T3 T2 T1 T0 VBP VDD VSS
XLOOP MP MN OUT OUT T3 T2 T1 T0 VBP VDD VSS stage1_mfb_loop
.ends stage1_mfb
