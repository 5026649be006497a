* Input chopper: NMOS switches with half-size dummies, non-overlapping clock
.subckt modin INP INN MP MN CLK P1 P1B P2 P2B VDD VSS

* input inverter
* The PMOS width puts the threshold at VDD/2. The clock comes in with slow edges, and any
* threshold error makes P1 and P2 unequal in width.
XNin clk_b CLK VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XPin clk_b CLK VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1

* clock for the P2 latch
XNinv clk_buffered clk_b VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XPinv clk_buffered clk_b VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1

* NOR latch, fed back from the driven phases
* The clock input takes the PMOS at the output and the fed-back phase the one at VDD. In the
* other order the whole chain stopped at clock edges at -40 C and 3.6 V under every solver
* setting tried.
XNnor1a latch1 clk_b VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XNnor1b latch1 late2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XPnor1a stack1 late2 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XPnor1b latch1 clk_b stack1 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XNnor2a latch2 clk_buffered VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XNnor2b latch2 late1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XPnor2a stack2 late1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XPnor2b latch2 clk_buffered stack2 VDD sg13_hv_pmos w=2u l=0.4u ng=1

* feedback delay
* Long-channel pairs set the non-overlap gap. The latch and drivers alone give 0.6 ns.
XNdel1a early1 P1 VSS VSS sg13_hv_nmos w=0.6u l=3u ng=1
XPdel1a early1 P1 VDD VDD sg13_hv_pmos w=0.6u l=3u ng=1
XNdel1b late1 early1 VSS VSS sg13_hv_nmos w=0.6u l=3u ng=1
XPdel1b late1 early1 VDD VDD sg13_hv_pmos w=0.6u l=3u ng=1
XNdel2a early2 P2 VSS VSS sg13_hv_nmos w=0.6u l=3u ng=1
XPdel2a early2 P2 VDD VDD sg13_hv_pmos w=0.6u l=3u ng=1
XNdel2b late2 early2 VSS VSS sg13_hv_nmos w=0.6u l=3u ng=1
XPdel2b late2 early2 VDD VDD sg13_hv_pmos w=0.6u l=3u ng=1

* predrivers
XNpre1 drive1 latch1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPpre1 drive1 latch1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XNpre2 drive2 latch2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPpre2 drive2 latch2 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1

* phase drivers, sized for the switches here and in demod
XNdrv1 P1 drive1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPdrv1 P1 drive1 VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XNdrv1b P1B latch1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPdrv1b P1B latch1 VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XNdrv2 P2 drive2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPdrv2 P2 drive2 VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XNdrv2b P2B latch2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPdrv2b P2B latch2 VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1

* switches
* Sized for the 0.7 kohm budget at ss, 125 C and 2.7 V, where the gate sees only VDD/2 above the
* bridge and 1.35 V of source-bulk bias. Minimum L keeps the injected charge down.
XSp1 INP P1 MP VSS sg13_hv_nmos w=16u l=0.45u ng=2
XSn1 INN P1 MN VSS sg13_hv_nmos w=16u l=0.45u ng=2
XSp2 INP P2 MN VSS sg13_hv_nmos w=16u l=0.45u ng=2
XSn2 INN P2 MP VSS sg13_hv_nmos w=16u l=0.45u ng=2

* dummies, one finger of the switch on each side
XDp1a INP P1B INP VSS sg13_hv_nmos w=8u l=0.45u ng=1
XDp1b MP P1B MP VSS sg13_hv_nmos w=8u l=0.45u ng=1
XDn1a INN P1B INN VSS sg13_hv_nmos w=8u l=0.45u ng=1
XDn1b MN P1B MN VSS sg13_hv_nmos w=8u l=0.45u ng=1
XDp2a INP P2B INP VSS sg13_hv_nmos w=8u l=0.45u ng=1
XDp2b MN P2B MN VSS sg13_hv_nmos w=8u l=0.45u ng=1
XDn2a INN P2B INN VSS sg13_hv_nmos w=8u l=0.45u ng=1
XDn2b MP P2B MP VSS sg13_hv_nmos w=8u l=0.45u ng=1
.ends modin
