* Loop probes and their runs, shared by the loops decks of both variants

* Magic's netlists hold each rppd body as a net of its own, tied to ground only through
* 1e15 ohm. A 1 Tohm shunt on every node, as in the transients, keeps the operating point
* from going singular on those nets.
.options rshunt=1e12

* Start modin's latch in phase 1. Without it the operating point at -40 C fails gmin and
* source stepping, falls back to a transient one and leaves the latch and the loops off
* their bias.
.nodeset v(xdut.xmodin.latch1)={vdd} v(xdut.xmodin.late1)={vdd} v(xdut.xmodin.latch2)=0 v(xdut.xmodin.late2)=0

VPROBE1 OA1 FB1 dc 0 ac 0
IPROBE1 0 FB1 dc 0 ac 0
VPROBE2 OA2 FB2 dc 0 ac 0
IPROBE2 0 FB2 dc 0 ac 0
VPROBE3 OA3 FB3 dc 0 ac 0
IPROBE3 0 FB3 dc 0 ac 0

.control
set num_threads=1

* stage 1 at code 0
alterparam code=0
reset
alter vprobe1 acmag=1
ac dec 40 10 1g
wrdata loop1_voltage_code00.dat v(oa1) v(fb1)
alter vprobe1 acmag=0
alter iprobe1 acmag=1
ac dec 40 10 1g
wrdata loop1_current_code00.dat i(vprobe1)
alter iprobe1 acmag=0

* stage 1 at code 15
alterparam code=15
reset
alter vprobe1 acmag=1
ac dec 40 10 1g
wrdata loop1_voltage_code15.dat v(oa1) v(fb1)
alter vprobe1 acmag=0
alter iprobe1 acmag=1
ac dec 40 10 1g
wrdata loop1_current_code15.dat i(vprobe1)
alter iprobe1 acmag=0

* stage 1 at code 7
alterparam code=7
reset
alter vprobe1 acmag=1
ac dec 40 10 1g
wrdata loop1_voltage_code07.dat v(oa1) v(fb1)
alter vprobe1 acmag=0
alter iprobe1 acmag=1
ac dec 40 10 1g
wrdata loop1_current_code07.dat i(vprobe1)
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
