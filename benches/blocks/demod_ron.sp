demod switch on-resistance over the carrier swing, both phases
.param level=0

* supplies
Vsupply vdd 0 {vdd}

* phases from the chopper, clock held high for P1
Vbridge bridge 0 {vdd/2}
Rleg_p bridge inp 5k
Rleg_n bridge inn 5k
Vclk clk_source 0 {vdd}
Rclk clk_source clk 1k
Xmodin inp inn mp mn clk p1 p1b p2 p2b vdd 0 modin

* start modin's latch in P1, which the operating point at -40 C and 3.6 V does not find
.nodeset v(xmodin.latch1)={vdd} v(xmodin.late1)={vdd} v(xmodin.latch2)=0 v(xmodin.late2)=0

* carriers held at the swing's ends
Vlevel swing 0 0
Ecarrier_a a bridge swing 0 1
Ecarrier_b b bridge swing 0 -1

Xdemod a b outp outn p1 p1b p2 p2b vdd 0 demod
Rlpf_p outp lpf_p 500k
Rlpf_n outn lpf_n 500k
Clpf lpf_p lpf_n 16p
Cout_p lpf_p 0 2p
Cout_n lpf_n 0 2p

* test current out of OUTP into the switch, back through OUTN
Itest_p 0 outp 1u
Itest_n outn 0 1u

.control
set num_threads=1
dc Vlevel -0.4 0.4 0.05
let ron_a_p1 = (v(outp) - v(a))/1u
let ron_b_p1 = (v(b) - v(outn))/1u
let worst_p1 = max(vecmax(ron_a_p1), vecmax(ron_b_p1))
let best_p1 = min(vecmin(ron_a_p1), vecmin(ron_b_p1))
echo "ron_p1_max_ohm = $&worst_p1"
echo "ron_p1_min_ohm = $&best_p1"
alter Vclk dc=0
dc Vlevel -0.4 0.4 0.05
let ron_a_p2 = (v(outp) - v(b))/1u
let ron_b_p2 = (v(a) - v(outn))/1u
let worst_p2 = max(vecmax(ron_a_p2), vecmax(ron_b_p2))
let best_p2 = min(vecmin(ron_a_p2), vecmin(ron_b_p2))
echo "ron_p2_max_ohm = $&worst_p2"
echo "ron_p2_min_ohm = $&best_p2"
if best_p1 <= 0 or best_p2 <= 0
  echo "ron_error = 1"
  quit 1
end
.endc
.end
