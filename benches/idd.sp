idd: mean supply current over whole chop periods

.include benches/fixture.spice
.include spice/modin.spice
.include spice/ota1.spice
.include spice/trimbank.spice
.include spice/ota2.spice
.include spice/demod.spice
.include spice/lpf.spice
.include spice/bias.spice
.include spice/inverter_network.spice
.include spice/stage1.spice
.include spice/stage2.spice
.include spice/inverter.spice
.include spice/talmox.spice

VDD VDD 0 {vdd}
VAC AC 0 dc 0
XTEST VDD 0 INP INN CLK IREF TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN AC tester code=8
XDUT VDD 0 INP INN CLK IREF TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN talmox

.include benches/idd_run.spice
.end
