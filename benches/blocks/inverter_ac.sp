inverter AC: gain and phase at 210 kHz, loop gain at the OTA output
* Driven by stage 2, loaded by the demodulator held in phase P1 and the low-pass.
.include spice/stage2.spice
.include spice/inverter.spice

VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 1u
XBIAS IREF VBP1 VBP2 VCM VDD VSS bias

VIN SRC 0 {vdd/2} AC 0
RIN SRC S1 1k
XSTAGE2 S1 S2 VBP2 VDD VSS stage2

XINVERTER S2 OA FB VCM VBP2 VDD VSS inverter_loop

* probe: series source and shunt current
VPROBE S2B OA 0 AC 0
IPROBE 0 S2B 0 AC 0
RPROBE S2B FB 1m

* next stages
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

* closed loop, S2B against S2 with the inversion taken out
alter @vin[acmag]=1
ac dec 40 1k 100meg
let g = -v(s2b)/v(s2)
let gdb = db(g)
let gph = 180/pi*cph(g)
meas ac g_db find gdb at=210e3
meas ac phase_deg find gph at=210e3
let ginv = -10^(g_db/20)
echo "gain_210k = $&ginv"
echo "phase_210k_deg = $&phase_deg"

* loop gain, Tian probe
alter @vin[acmag]=0
alter @vprobe[acmag]=1
ac dec 40 1k 1g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1k 1g
let tv = -ac2.v(oa)/ac2.v(s2b)
let ti = i(vprobe)/(1 - i(vprobe))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0
meas ac phase_fu find tph at=fu
let pm = 180 + phase_fu
let fu_mhz = fu/1e6
echo "loop_crossover_mhz = $&fu_mhz"
echo "pm_inverter_deg = $&pm"
.endc
.end
