modin chopping the bridge into a Sallen-Key stand-in, demod on the phases
.param period={1/210k} vin=0
.options method=gear reltol=1e-4

* supplies
Vsupply vdd 0 {vdd}
Vclock vdd_clock 0 {vdd}

* bridge
Vbridge_p bridge_p 0 {vdd/2+vin/2}
Vbridge_n bridge_n 0 {vdd/2-vin/2}
Rleg_p bridge_p inp 5k
Rleg_n bridge_n inn 5k

* chop clock
Vclk clk_source 0 PULSE(0 {vdd} 0 5n 5n {period/2-5n} {period})
Rclk clk_source clk 1k

Xmodin inp inn mp mn clk p1 p1b p2 p2b vdd_clock 0 modin

* stage-1 input stand-in
Rload_1 mp load_1 12k
Cload_1 load_1 mn 30p
Rload_2 mp load_2 100k
Cload_2 load_2 mn 10p
Cwire_mp mp 0 5f
Cwire_mn mn 0 5f

* phase lines across the macro to demod
Cline_p1 p1 0 50f
Cline_p1b p1b 0 50f
Cline_p2 p2 0 50f
Cline_p2b p2b 0 50f
Vcarrier_a carrier_a 0 {vdd/2}
Vcarrier_b carrier_b 0 {vdd/2}
Xdemod carrier_a carrier_b outp outn p1 p1b p2 p2b vdd 0 demod
Rlpf_p outp lpf_p 500k
Rlpf_n outn lpf_n 500k
Clpf lpf_p lpf_n 16p
Cout_p lpf_p 0 2p
Cout_n lpf_n 0 2p

.control
set num_threads=1
save v(clk) v(p1) v(p1b) v(p2) v(p2b) v(mp) v(mn) v(vdd) i(Vclock)
tran 1n 143u 0 5n
let vsup = v(vdd)[0]
let t0 = 20*4.76190476e-6
let t1 = 30*4.76190476e-6
let lo = 0.1*vsup
let mid = 0.5*vsup
let hi = 0.9*vsup

* edges of period 21
meas tran p1_rise_10 when v(p1)=$&lo rise=1 td=$&t0
meas tran p1_rise_90 when v(p1)=$&hi rise=1 td=$&t0
meas tran p1_fall_90 when v(p1)=$&hi fall=1 td=$&t0
meas tran p1_fall_10 when v(p1)=$&lo fall=1 td=$&t0
meas tran p2_rise_10 when v(p2)=$&lo rise=1 td=$&t0
meas tran p2_rise_90 when v(p2)=$&hi rise=1 td=$&t0
meas tran p2_fall_90 when v(p2)=$&hi fall=1 td=$&t0
meas tran p2_fall_10 when v(p2)=$&lo fall=1 td=$&t0
meas tran p1b_rise_10 when v(p1b)=$&lo rise=1 td=$&t0
meas tran p1b_rise_90 when v(p1b)=$&hi rise=1 td=$&t0
meas tran p1b_fall_90 when v(p1b)=$&hi fall=1 td=$&t0
meas tran p1b_fall_10 when v(p1b)=$&lo fall=1 td=$&t0
meas tran p2b_rise_10 when v(p2b)=$&lo rise=1 td=$&t0
meas tran p2b_rise_90 when v(p2b)=$&hi rise=1 td=$&t0
meas tran p2b_fall_90 when v(p2b)=$&hi fall=1 td=$&t0
meas tran p2b_fall_10 when v(p2b)=$&lo fall=1 td=$&t0
meas tran p1_up when v(p1)=$&mid rise=1 td=$&t0
meas tran p1_down when v(p1)=$&mid fall=1 td=$&t0
meas tran p2_up when v(p2)=$&mid rise=1 td=$&t0
meas tran p2_down when v(p2)=$&mid fall=1 td=$&t0
meas tran p1b_up when v(p1b)=$&mid rise=1 td=$&t0
meas tran p1b_down when v(p1b)=$&mid fall=1 td=$&t0
meas tran p2b_up when v(p2b)=$&mid rise=1 td=$&t0
meas tran p2b_down when v(p2b)=$&mid fall=1 td=$&t0
meas tran clk_up when v(clk)=$&mid rise=1 td=$&t0

* edge times
let rise_p1 = p1_rise_90 - p1_rise_10
let fall_p1 = p1_fall_10 - p1_fall_90
let rise_p2 = p2_rise_90 - p2_rise_10
let fall_p2 = p2_fall_10 - p2_fall_90
let rise_p1b = p1b_rise_90 - p1b_rise_10
let fall_p1b = p1b_fall_10 - p1b_fall_90
let rise_p2b = p2b_rise_90 - p2b_rise_10
let fall_p2b = p2b_fall_10 - p2b_fall_90
let rise_max_ns = 1e9*max(max(rise_p1, rise_p2), max(rise_p1b, rise_p2b))
let fall_max_ns = 1e9*max(max(fall_p1, fall_p2), max(fall_p1b, fall_p2b))

* non-overlap at half supply, NMOS phases and PMOS phases
* p1_up follows p2_down in the same period, p2_up follows p1_down half a period later.
let gap_21 = p1_up - p2_down
let gap_12 = p2_up - p1_down
let gap_b21 = p1b_down - p2b_up
let gap_b12 = p2b_down - p1b_up
let gap_min_ns = 1e9*min(min(gap_21, gap_12), min(gap_b21, gap_b12))
let gap_max_ns = 1e9*max(max(gap_21, gap_12), max(gap_b21, gap_b12))

* phase widths and complement alignment
let width_p1 = p1_down - p1_up
let width_p2 = p2_down - p2_up
if width_p2 < 0
  let width_p2 = width_p2 + 4.76190476e-6
end
let width_skew_ns = 1e9*(width_p1 - width_p2)
let skew_p1_ns = 1e9*(p1_down - p1b_up)
let skew_p2_ns = 1e9*(p2_down - p2b_up)
let delay_clk_p1_ns = 1e9*(p1_up - clk_up)

* clock current and offset over ten whole periods
meas tran idd_clock avg i(Vclock) from=$&t0 to=$&t1
let idd_clock_ua = -1e6*idd_clock
let difference = v(mp) - v(mn)
let sign = (v(p1) - v(p2))/(abs(v(p1) - v(p2)) + 1e-9)
let demodulated = difference*sign
meas tran offset_dc avg difference from=$&t0 to=$&t1
meas tran offset_demod avg demodulated from=$&t0 to=$&t1
let offset_dc_uv = 1e6*offset_dc
let offset_demod_uv = 1e6*offset_demod

echo "rise_max_ns = $&rise_max_ns"
echo "fall_max_ns = $&fall_max_ns"
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "width_skew_ns = $&width_skew_ns"
echo "skew_p1_ns = $&skew_p1_ns"
echo "skew_p2_ns = $&skew_p2_ns"
echo "delay_clk_p1_ns = $&delay_clk_p1_ns"
echo "idd_clock_ua = $&idd_clock_ua"
echo "offset_dc_uv = $&offset_dc_uv"
echo "offset_demod_uv = $&offset_demod_uv"
.endc
.end
