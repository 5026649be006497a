offset: residual input-referred offset at a fixed trim code, 10 kohm source

* Zero input until 300 us, then 1 mV, so the offset is divided by the gain of the same
* run and the same code. The code is the one the typical part trims to.
.include benches/fixture.spice
.include spice/stage1.spice
.include spice/stage2.spice
.include spice/inverter.spice
.include spice/talmox.spice

.param code=7
VDD VDD 0 {vdd}
VAC AC 0 dc 0
XTEST VDD 0 INP INN CLK IREF TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN AC tester code={code} vdc=1m tstep=300u
XDUT VDD 0 INP INN CLK IREF TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN talmox

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn)
tran 10n 600u 0 50n
meas tran zero avg v(outp,outn) from=200u to=295.2381u
meas tran stepped avg v(outp,outn) from=500u to=595.2381u
let gain = (stepped - zero) / 1m
let offset = zero / gain * 1e6
echo "offset_gain = $&gain"
echo "offset_uv = $&offset"
.endc
.end
