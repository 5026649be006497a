lpf AC: differential corner behind the demodulator switches
* The demodulator is held in phase P1, so its switches sit in series with the arms.

VDD VDD 0 {vdd}
VSS VSS 0 0

* differential drive at VDD/2 from the low-impedance S2 and S2B
VCM CM 0 {vdd/2}
EP A CM DIFF 0 0.5
EN B CM DIFF 0 -0.5
VDIFF DIFF 0 0 AC 1

VP1 P1S 0 {vdd}
VP2 P2S 0 0
RP1 P1S P1 1k
RP1B 0 P1B 1k
RP2 P2S P2 1k
RP2B P2B VDD 1k
XDEMOD A B DP DN P1 P1B P2 P2B VDD VSS demod
XLPF DP DN OUTP OUTN VSS lpf
CLP OUTP 0 2p
CLN OUTN 0 2p
Cw_DP DP 0 10f
Cw_DN DN 0 10f

.options rshunt=1e12
.control
set num_threads=1
ac dec 50 10 10meg
let h = (v(outp) - v(outn))/(v(a) - v(b))
let hdb = db(h)
let edge = hdb[0] - 3
meas ac fc when hdb=$&edge cross=1
meas ac droop_5k find hdb at=5e3
meas ac loss_210k find hdb at=210e3
let fc_khz = fc/1e3
let dc_db = hdb[0]
let droop = dc_db - droop_5k
echo "dc_gain_db = $&dc_db"
echo "corner_khz = $&fc_khz"
echo "droop_5k_db = $&droop"
echo "loss_210k_db = $&loss_210k"
.endc
.end
