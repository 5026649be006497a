* TALMOX_MFB chopper-stabilised bridge readout, multiple-feedback first stage

* The loops of stage 1, stage 2 and the inverter are opened here between each OTA output
* (OA1 to OA3) and the node its feedback network drives (FB1 to FB3); talmox closes them.
.subckt talmox_mfb_loop VDD VSS INP INN CLK IREF TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN
+ OA1 FB1 OA2 FB2 OA3 FB3

* bias and references
XBIAS IREF VBP1 VBP2 VCM VDD VSS bias

* input chopper and clock phases
XMODIN INP INN MP MN CLK P1 P1B P2 P2B VDD VSS modin

* inverting band-pass first stage, trimmed on the pins
XSTAGE1 MP MN OA1 FB1 TRIM3 TRIM2 TRIM1 TRIM0 VBP1 VDD VSS stage1_mfb_loop

* second stage and its inverted copy
XSTAGE2 FB1 OA2 FB2 VBP2 VDD VSS stage2_mfb_loop
XINVERTER FB2 OA3 FB3 VCM VBP2 VDD VSS inverter_loop

* demodulator and output filter
* Stage 1 inverts, so S2B and S2 go in crossed and a positive input still gives OUTP
* above OUTN.
XDEMOD FB3 FB2 DP DN P1 P1B P2 P2B VDD VSS demod
XLPF DP DN OUTP OUTN VSS lpf

* wire estimates between blocks
* The input and clock nets need theirs too. Without them INP is held only by the switches'
* junctions, and the transient stopped at clock edges at -40 C and 3.6 V.
Cw_INP INP VSS 20f
Cw_INN INN VSS 20f
Cw_CLK CLK VSS 20f
Cw_MP MP VSS 20f
Cw_MN MN VSS 20f
Cw_S1 FB1 VSS 15f
Cw_S2 FB2 VSS 15f
Cw_S2B FB3 VSS 15f
Cw_DP DP VSS 10f
Cw_DN DN VSS 10f
Cw_P1 P1 VSS 30f
Cw_P1B P1B VSS 30f
Cw_P2 P2 VSS 30f
Cw_P2B P2B VSS 30f
Cw_VBP1 VBP1 VSS 10f
Cw_VBP2 VBP2 VSS 20f
Cw_VCM VCM VSS 10f
.ends talmox_mfb_loop

.subckt talmox_mfb VDD VSS INP INN CLK IREF TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN
XCORE VDD VSS INP INN CLK IREF TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN S1 S1 S2 S2 S2B S2B
+ talmox_mfb_loop
.ends talmox_mfb
