modin switch on-resistance in each phase, bridge at half supply
.param itest=1u

* supplies
Vsupply vdd 0 {vdd}

* bridge
Vbridge bridge 0 {vdd/2}
Rleg_p bridge inp 5k
Rleg_n bridge inn 5k

* clock held static, high for P1
Vclk clk_source 0 {vdd}
Rclk clk_source clk 1k

Xmodin inp inn mp mn clk p1 p1b p2 p2b vdd 0 modin

* start modin's latch in P1, which the operating point at -40 C and 3.6 V does not find
.nodeset v(xmodin.latch1)={vdd} v(xmodin.late1)={vdd} v(xmodin.latch2)=0 v(xmodin.late2)=0
Xdemod bridge bridge outp outn p1 p1b p2 p2b vdd 0 demod
Rout_p outp 0 1g
Rout_n outn 0 1g

* test current through both switches of the phase
Itest mn mp {itest}

.control
set num_threads=1
op
let ron_p1 = (v(mp) - v(inp))/1u
let ron_n1 = (v(inn) - v(mn))/1u
let phase_p1 = v(p1) - v(p2)
alter Vclk dc=0
op
let ron_n2 = (v(mp) - v(inn))/1u
let ron_p2 = (v(inp) - v(mn))/1u
let phase_p2 = v(p2) - v(p1)

* both ops must have settled in the intended phase
if op1.phase_p1 < 1 or phase_p2 < 1
  echo "phase_error = 1"
  quit 1
end
let ron_max_ohm = max(max(op1.ron_p1, op1.ron_n1), max(ron_p2, ron_n2))
let ron_min_ohm = min(min(op1.ron_p1, op1.ron_n1), min(ron_p2, ron_n2))
* a transient operating point can leave a switch reading negative
if ron_min_ohm <= 0
  echo "ron_error = 1"
  quit 1
end
echo "ron_p1_ohm = $&op1.ron_p1"
echo "ron_n1_ohm = $&op1.ron_n1"
echo "ron_p2_ohm = $&ron_p2"
echo "ron_n2_ohm = $&ron_n2"
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_min_ohm = $&ron_min_ohm"
.endc
.end
