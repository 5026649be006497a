ota1 open loop: operating point, gain, GBW, noise
.param cm={vdd/2}

* bias unit from an ideal 1 uA, as the bias block will give
VDDA VDD 0 {vdd}
IREF VBP 0 1u
XBU VBP VBP VDD VDD sg13_hv_pmos w=10u l=2u ng=1

* DC loop through 1 Gohm, open above 0.2 Hz
VCM CM 0 {cm}
VIN PLUS CM dc 0 ac 1
RFB OUT MINUS 1G
CFB MINUS CM 1
XOTA PLUS MINUS OUT VBP VDD 0 ota1
CL OUT 0 2p

.control
set num_threads=1
op
let itot=-i(VDDA)
echo "idd_ua = $&itot"
let vout=v(out)
echo "vout = $&vout"
let vtail=v(xota.tail)
let vx=v(xota.x)
let vd2=v(xota.d2)
echo "vtail = $&vtail"
echo "vx = $&vx"
echo "vd2 = $&vd2"
ac dec 40 10 1g
let gain=db(v(out))
let ph=180/pi*cph(v(out))
meas ac a0_db find gain at=100
meas ac gbw_hz when gain=0
meas ac ph_gbw find ph when gain=0
meas ac a_1meg find gain at=1e6
let gbw_1meg_hz=1e6*10^(a_1meg/20)
echo "gbw_1meg_hz = $&gbw_1meg_hz"
noise v(out) VIN dec 20 100 10meg
setplot noise1
let in=inoise_spectrum
let f=frequency
let n1k=in[20]
let n10k=in[40]
let n210k=in[66]
echo "vn_1k_nv = $&n1k"
echo "vn_10k_nv = $&n10k"
echo "vn_210k_nv = $&n210k"
.endc
.end
