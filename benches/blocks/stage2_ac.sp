stage2 AC: gain and phase at 210 kHz, loop gain at the OTA output
* Stage 2 drives the inverter, the demodulator held in phase P1 and the low-pass.

.include spice/stage2.spice
.include spice/inverter.spice

VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 1u
XBIAS IREF VBP1 VBP2 VCM VDD VSS bias

* S1 at VDD/2 from a low-impedance stage-1 output
VIN SRC 0 {vdd/2} AC 0
RIN SRC S1 1k

XSTAGE2 S1 OA FB VBP2 VDD VSS stage2_loop

* probe: series source and shunt current
VPROBE S2 OA 0 AC 0
IPROBE 0 S2 0 AC 0
RPROBE S2 FB 1m

* next stages
XINVERTER S2 S2B VCM VBP2 VDD VSS inverter
VP1 P1S 0 {vdd}
VP2 P2S 0 0
RP1 P1S P1 1k
RP1B 0 P1B 1k
RP2 P2S P2 1k
RP2B P2B VDD 1k
XDEMOD S2 S2B DP DN P1 P1B P2 P2B VDD VSS demod
XLPF DP DN OUTP OUTN VSS lpf
CLP OUTP 0 2p
CLN OUTN 0 2p
Cw_S1 S1 0 15f
Cw_S2 S2 0 15f
Cw_S2B S2B 0 15f
Cw_DP DP 0 10f
Cw_DN DN 0 10f

* The low-pass floats whenever the demodulator is off, so the first Newton steps
* of the operating point can meet a singular matrix there: shunt every node.
.options rshunt=1e12
.control
set num_threads=1
op
echo "s2_dc = $&v(s2)"
echo "s2b_dc = $&v(s2b)"
echo "vcm = $&v(vcm)"

* closed loop
alter @vin[acmag]=1
ac dec 40 100 100meg
let g = v(s2)/v(s1)
let gdb = db(g)
let gph = 180/pi*cph(g)
meas ac g2_db find gdb at=210e3
meas ac phase_deg find gph at=210e3
meas ac g1k_db find gdb at=1e3
* coupling pole: the shelf from 1 to G2 passes sqrt((1 + G2^2)/2) there
let g2 = 10^(g2_db/20)
let edge = 10*log10((1 + g2^2)/2)
meas ac fc when gdb=$&edge cross=1
let fc_khz = fc/1e3
echo "g2_210k = $&g2"
echo "phase_210k_deg = $&phase_deg"
echo "gain_1k_db = $&g1k_db"
echo "coupling_corner_khz = $&fc_khz"

* loop gain, Tian probe
alter @vin[acmag]=0
alter @vprobe[acmag]=1
ac dec 40 1k 1g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1k 1g
let tv = -ac2.v(oa)/ac2.v(s2)
let ti = i(vprobe)/(1 - i(vprobe))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0
meas ac phase_fu find tph at=fu
let pm = 180 + phase_fu
let fu_mhz = fu/1e6
echo "loop_crossover_mhz = $&fu_mhz"
echo "pm_stage2_deg = $&pm"
.endc
.end
