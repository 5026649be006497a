stage2 swing: full carrier through stage 2 and the inverter at 210 kHz
* 0.3 V at S1 gives 0.6 V at S2 and S2B. The demodulator chops in step with the
* carrier, with 10 ns of non-overlap.
.include spice/stage2.spice
.include spice/inverter.spice

.param amplitude=0.3
VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 1u
XBIAS IREF VBP1 VBP2 VCM VDD VSS bias

VIN SRC 0 SIN({vdd/2} {amplitude} 210k)
RIN SRC S1 1k

XSTAGE2 S1 S2 VBP2 VDD VSS stage2
XINVERTER S2 S2B VCM VBP2 VDD VSS inverter

* chop phases, one half period 2.381 us
VP1 P1S 0 PULSE(0 {vdd} 10n 5n 5n 2.361u 4.7619u)
VP1B P1BS 0 PULSE({vdd} 0 10n 5n 5n 2.361u 4.7619u)
VP2 P2S 0 PULSE(0 {vdd} 2.391u 5n 5n 2.361u 4.7619u)
VP2B P2BS 0 PULSE({vdd} 0 2.391u 5n 5n 2.361u 4.7619u)
RP1 P1S P1 1k
RP1B P1BS P1B 1k
RP2 P2S P2 1k
RP2B P2BS P2B 1k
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
.options method=gear reltol=1e-4
.control
set num_threads=1
save s1 s2 s2b
* twenty whole periods after 200 us of settling
tran 10n 295.2381u 200u 10n
linearize s1 s2 s2b
let w = 2*pi*210e3
let n = 1
while n le 5
  let c = 2*mean(v(s2)*cos(n*w*time))
  let s = 2*mean(v(s2)*sin(n*w*time))
  let cb = 2*mean(v(s2b)*cos(n*w*time))
  let sb = 2*mean(v(s2b)*sin(n*w*time))
  let a{$&n} = sqrt(c^2 + s^2)
  let b{$&n} = sqrt(cb^2 + sb^2)
  let n = n + 1
end
let thd_s2 = 100*sqrt(a2^2 + a3^2 + a4^2 + a5^2)/a1
let thd_s2b = 100*sqrt(b2^2 + b3^2 + b4^2 + b5^2)/b1
echo "s2_amplitude = $&a1"
echo "s2b_amplitude = $&b1"
echo "thd_s2_pct = $&thd_s2"
echo "thd_s2b_pct = $&thd_s2b"
.endc
.end
