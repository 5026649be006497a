loop gain probe on a known loaded loop
E1 N1 0 FBI 0 -100
RO N1 OA 1k
VPROBE OA FB dc 0 ac 1
IPROBE 0 FB dc 0 ac 0
R1 FB FBI 10k
C1 FBI 0 1n
RL FB 0 10k
.control
set num_threads=1
ac dec 20 1k 100meg
wrdata voltage.dat v(oa) v(fb)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1k 100meg
wrdata current.dat i(vprobe)
.endc
.end
