loops: loop gain of stage 1, stage 2 and the inverter in place, bridge attached, multiple-feedback variant

* Each loop is opened at its OTA output by a series source (OA to FB) and a shunt current
* source into FB. The chopper is held in phase 1 so the operating point is static.
* Stage 1 is run at trim codes 0, 15 and 7, since the trim moves both of its capacitors by
* up to 1.56 times; stage 2 and the inverter at code 7.
.include benches/fixture.spice
.include spice/modin.spice
.include spice/ota1.spice
.include spice/ota2.spice
.include spice/demod.spice
.include spice/lpf.spice
.include spice/bias.spice
.include spice/stage1_mfb_network.spice
.include spice/stage2_mfb_network.spice
.include spice/inverter_network.spice
.include spice/stage1_mfb.spice
.include spice/stage2_mfb.spice
.include spice/inverter.spice
.include spice/talmox_mfb.spice

.param leg=5k code=7
VDD VDD 0 {vdd}
VAC AC 0 dc 0
XTEST VDD 0 INP INN CLK IREF TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN AC tester code={code} hold=1 leg={leg}
XDUT VDD 0 INP INN CLK IREF TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN OA1 FB1 OA2 FB2 OA3 FB3 talmox_mfb_loop

.include benches/loops_probes.spice
.end
