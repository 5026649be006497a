* Tester around the macro: bridge, chop clock, trim pins, reference current, output loads

.subckt tester VDD VSS INP INN CLK IREF TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN AC
+ code=8 vdc=0 tstep=-1 vac1=0 f1=1k vac2=0 f2=5k leg=5k hold=0 fchop=210k

* bridge: two legs at VDD/2, plus and minus half the signal; vdc steps on at tstep
ECM CM VSS VDD VSS 0.5
BSIG SIG AC V = {vdc}*u(time-{tstep}) + {vac1}*sin(6.283185307*{f1}*time) + {vac2}*sin(6.283185307*{f2}*time)
EHALFP LEGP CM SIG VSS 0.5
EHALFN LEGN CM SIG VSS -0.5
RLEGP LEGP INP {leg}
RLEGN LEGN INN {leg}

* chop clock through 1 kohm with 5 ns edges, or held in phase 1
.if (hold == 0)
VCLK CLKS VSS pulse(0 {vdd} 0 5n 5n {0.5/fchop-5n} {1/fchop})
.else
VCLK CLKS VSS {vdd}
.endif
RCLK CLKS CLK 1k

* trim code through 1 kohm a pin
VT3 T3S VSS {vdd*floor(code/8)}
VT2 T2S VSS {vdd*(floor(code/4)-2*floor(code/8))}
VT1 T1S VSS {vdd*(floor(code/2)-2*floor(code/4))}
VT0 T0S VSS {vdd*(code-2*floor(code/2))}
RT3 T3S TRIM3 1k
RT2 T2S TRIM2 1k
RT1 T1S TRIM1 1k
RT0 T0S TRIM0 1k

* reference current into the pin from VDD
IREF VDD IREF 1u

* next stage's inputs
CLOADP OUTP VSS 2p
CLOADN OUTN VSS 2p
.ends tester
