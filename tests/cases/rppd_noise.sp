rppd thermal noise against 4kTR
.lib __MODELS__/cornerRES.lib res_typ
.temp 27
IIN 0 N dc 0 ac 1
XR1 N 0 0 rppd w=1u l=50u b=0
.control
set num_threads=1
op
noise v(n) iin lin 1 100k 100k
setplot noise1
let density = onoise_spectrum
echo "density = $&density"
ac lin 1 100k 100k
let resistance = mag(v(n))
echo "resistance = $&resistance"
.endc
.end
