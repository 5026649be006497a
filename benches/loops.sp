loops: loop gain of stage 1, stage 2 and the inverter in place, bridge attached

* Each loop is opened at its OTA output by a series source (OA to FB) and a shunt current
* source into FB. The chopper is held in phase 1 so the operating point is static.
.include benches/fixture.spice
.include spice/stage1.spice
.include spice/stage2.spice
.include spice/inverter.spice
.include spice/talmox.spice

.param leg=5k
VDD VDD 0 {vdd}
VAC AC 0 dc 0
XTEST VDD 0 INP INN CLK IREF TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN AC tester code=7 hold=1 leg={leg}
XDUT VDD 0 INP INN CLK IREF TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN OA1 FB1 OA2 FB2 OA3 FB3 talmox_loop

VPROBE1 OA1 FB1 dc 0 ac 0
IPROBE1 0 FB1 dc 0 ac 0
VPROBE2 OA2 FB2 dc 0 ac 0
IPROBE2 0 FB2 dc 0 ac 0
VPROBE3 OA3 FB3 dc 0 ac 0
IPROBE3 0 FB3 dc 0 ac 0

.control
set num_threads=1

* stage 1
alter vprobe1 acmag=1
ac dec 40 10 1g
wrdata loop1_voltage.dat v(oa1) v(fb1)
alter vprobe1 acmag=0
alter iprobe1 acmag=1
ac dec 40 10 1g
wrdata loop1_current.dat i(vprobe1)
alter iprobe1 acmag=0

* stage 2
alter vprobe2 acmag=1
ac dec 40 10 1g
wrdata loop2_voltage.dat v(oa2) v(fb2)
alter vprobe2 acmag=0
alter iprobe2 acmag=1
ac dec 40 10 1g
wrdata loop2_current.dat i(vprobe2)
alter iprobe2 acmag=0

* inverter
alter vprobe3 acmag=1
ac dec 40 10 1g
wrdata loop3_voltage.dat v(oa3) v(fb3)
alter vprobe3 acmag=0
alter iprobe3 acmag=1
ac dec 40 10 1g
wrdata loop3_current.dat i(vprobe3)
.endc
.end
