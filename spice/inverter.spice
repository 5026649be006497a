* inverter: unity-gain inverting copy of S2 about VCM

.subckt inverter_loop IN OA FB VCM VBP VDD VSS
XOTA VCM M OA VBP VDD VSS ota2
XNET IN M FB VSS inverter_network
.ends inverter_loop

.subckt inverter IN OUT VCM VBP VDD VSS
XLOOP IN OUT OUT VCM VBP VDD VSS inverter_loop
.ends inverter
