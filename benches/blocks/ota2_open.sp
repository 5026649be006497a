ota2 open loop: gain, GBW and phase margin in unity gain
* The loop is closed from OUT to MINUS and broken there by a Tian probe.

VDD VDD 0 {vdd}
VSS VSS 0 0

* VBP from one bias unit
VDDB VDDB 0 {vdd}
IREF VBP 0 1u
XMB VBP VBP VDDB VDDB sg13_hv_pmos w=10u l=2u ng=1

* input at VDD/2
VIN SRC 0 {vdd/2}
RIN SRC PLUS 10k

XOTA PLUS MINUS OA VBP VDD VSS ota2

* probe: series source and shunt current
VPROBE FB OA 0 AC 0
IPROBE 0 FB 0 AC 0
RFB FB MINUS 1

* load: about what stage 2 drives at 210 kHz, lumped
RLOAD FB SRC 200k
CLOAD FB 0 0.5p

.control
set num_threads=1
op
let iota = -@vdd[i]*1e6
echo "ota2_current_ua = $&iota"
echo "vout_dc = $&v(oa)"
echo "vtail_dc = $&v(xota.tail)"

alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 1 1g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1 1g

let tv = -ac1.v(oa)/ac1.v(fb)
let ti = i(vprobe)/(1 - i(vprobe))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac gbw when tdb=0
let adc = tdb[0]
meas ac phase_at_gbw find tph at=gbw
let pm = 180 + phase_at_gbw
let gbw_mhz = gbw/1e6
echo "dc_gain_db = $&adc"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_unity_deg = $&pm"

* input noise of the OTA alone, so the source resistor is made negligible
alter rin 1
alter @iprobe[acmag]=0
alter @vin[acmag]=1
noise v(oa) vin dec 1 210k 2.1meg
setplot previous
let vn_nv = inoise_spectrum[0]*1e9
echo "vn_210k_nv = $&vn_nv"
.endc
.end
