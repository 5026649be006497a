stage1_mfb AC: band-pass centre, Q and peak gain at one trim code, bridge attached
.param code=7
.param rleg=5k rswitch=0.7k
.include spice/stage1_mfb.spice
.include spice/stage2_mfb.spice

* bridge: two legs at VDD/2 plus and minus half the signal, modulator switch in series
VDDA VDD 0 {vdd}
VCM CM 0 {vdd/2}
VIN IN 0 dc 0 ac 1
ESP SP CM IN 0 0.5
ESN SN CM IN 0 -0.5
RLP SP LP {rleg}
RSP LP MP {rswitch}
RLN SN LN {rleg}
RSN LN MN {rswitch}

* bias units from an ideal 1 uA each
IB1 VBP1 0 1u
XB1 VBP1 VBP1 VDD VDD sg13_hv_pmos w=10u l=2u ng=1
IB2 VBP2 0 1u
XB2 VBP2 VBP2 VDD VDD sg13_hv_pmos w=10u l=2u ng=1

* trim code on the pins through 1 kohm
VT3 TS3 0 {vdd*floor(code/8)}
VT2 TS2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT1 TS1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT0 TS0 0 {vdd*(code-2*floor(code/2))}
RT3 TS3 T3 1k
RT2 TS2 T2 1k
RT1 TS1 T1 1k
RT0 TS0 T0 1k
VCODE CODE 0 {code}

XS1 MP MN S1 T3 T2 T1 T0 VBP1 VDD 0 stage1_mfb
XS2 S1 S2 VBP2 VDD 0 stage2_mfb

.control
set num_threads=1
op
let vs1=v(s1)
echo "s1_dc = $&vs1"
let trim_code=v(code)
echo "code = $&trim_code"
ac dec 400 20k 2meg
let g=mag(v(s1)-v(mn))
let gp=mag(v(s1)-v(mn))/mag(v(mp)-v(mn))
meas ac g_pk max g
let half=g_pk/sqrt(2)
meas ac f_lo when g=half rise=1
meas ac f_hi when g=half fall=1
meas ac g_210k find g at=210e3
let f0=sqrt(f_lo*f_hi)
let q=f0/(f_hi-f_lo)
meas ac g1_pins find gp at=f0
let f0_khz=f0/1e3
echo "f0_khz = $&f0_khz"
echo "q = $&q"
echo "g1 = $&g_pk"
echo "g1_pins = $&g1_pins"
echo "g_210k = $&g_210k"
.endc
.end
