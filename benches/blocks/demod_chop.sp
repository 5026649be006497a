demod on antiphase carriers into the low-pass stand-in, phases from modin
.param period={1/210k} amplitude=0.2
.options method=gear reltol=1e-4

* supplies
Vsupply vdd 0 {vdd}

* phases from the chopper, bridge at rest
Vbridge bridge 0 {vdd/2}
Rleg_p bridge inp 5k
Rleg_n bridge inn 5k
Vclk clk_source 0 PULSE(0 {vdd} 0 5n 5n {period/2-5n} {period})
Rclk clk_source clk 1k
Xmodin inp inn mp mn clk p1 p1b p2 p2b vdd 0 modin
Rload_1 mp load_1 12k
Cload_1 load_1 mn 30p
Rload_2 mp load_2 100k
Cload_2 load_2 mn 10p
Cline_p1 p1 0 50f
Cline_p1b p1b 0 50f
Cline_p2 p2 0 50f
Cline_p2b p2b 0 50f

* carriers in phase with P1, from the stage outputs
Vcarrier_a carrier_a 0 SIN({vdd/2} {amplitude} 210k)
Vcarrier_b carrier_b 0 SIN({vdd/2} {-amplitude} 210k)
Rsource_a carrier_a a 1k
Rsource_b carrier_b b 1k

Xdemod a b outp outn p1 p1b p2 p2b vdd 0 demod

* low-pass stand-in and its load
Rlpf_p outp lpf_p 500k
Rlpf_n outn lpf_n 500k
Clpf lpf_p lpf_n 16p
Cout_p lpf_p 0 2p
Cout_n lpf_n 0 2p

.control
set num_threads=1
save v(lpf_p) v(lpf_n) v(vdd)
let t0 = 40*4.76190476e-6
let t1 = 60*4.76190476e-6

* demodulated gain against the ideal 4a/pi
tran 2n 285.8u 0 5n
let output = v(lpf_p) - v(lpf_n)
let common = (v(lpf_p) + v(lpf_n))/2
meas tran out_signal avg output from=$&t0 to=$&t1
meas tran out_common avg common from=$&t0 to=$&t1
let gain = out_signal/(4*0.2/pi)
let common_shift_mv = 1e3*(out_common - 0.5*v(vdd)[0])
echo "demod_gain = $&gain"
echo "common_shift_mv = $&common_shift_mv"

* residual offset with quiet carriers
alterparam amplitude=0
reset
tran 2n 285.8u 0 5n
let output = v(lpf_p) - v(lpf_n)
meas tran out_offset avg output from=$&t0 to=$&t1
let offset_out_uv = 1e6*out_offset
let offset_in_uv = offset_out_uv/100

echo "offset_out_uv = $&offset_out_uv"
echo "offset_in_uv = $&offset_in_uv"
.endc
.end
