* Idle current run, shared by the idd decks of both variants

* modin's latch starts in P2, since the clock starts low. At -40 C and 3.3 V or more the
* operating point does not find that state from the default start.
.nodeset v(xdut.xcore.xmodin.latch1)=0 v(xdut.xcore.xmodin.late1)=0
+ v(xdut.xcore.xmodin.latch2)={vdd} v(xdut.xcore.xmodin.late2)={vdd}

* The reference current is fed from the VDD node, so i(VDD) includes it.
* A mean over whole periods needs no more than the gain runs' settings: against reltol 1e-4
* at the default charge tolerance it read 66.152 against 66.13 uA at tt, in a tenth of the time.
.options method=gear reltol=1e-3 rshunt=1e12 chgtol=1e-12
.control
set num_threads=1
save i(vdd)
tran 10n 300u 0 50n
meas tran current avg i(vdd) from=100u to=290.4762u
let idd = -current * 1e6
echo "idd_ua = $&idd"
.endc
