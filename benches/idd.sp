idd: mean supply current over whole chop periods

.include benches/fixture.spice
.include spice/stage1.spice
.include spice/stage2.spice
.include spice/inverter.spice
.include spice/talmox.spice

VDD VDD 0 {vdd}
VAC AC 0 dc 0
XTEST VDD 0 INP INN CLK IREF TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN AC tester code=8
XDUT VDD 0 INP INN CLK IREF TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN talmox

* The reference current is fed from the VDD node, so i(VDD) includes it.
.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vdd)
tran 10n 300u 0 50n
meas tran current avg i(vdd) from=100u to=290.4762u
let idd = -current * 1e6
echo "idd_ua = $&idd"
.endc
.end
