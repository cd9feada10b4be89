.subckt kick_drv trig pol en d2 vb_dly kp kn vdd vss
* CLOCK
xclkbn clkb trig vss vss sg13_lv_nmos w=1u l=0.13u ; drives both write stacks, 3 um of gate on trig keeps the trigger edge of the delay line
xclkbp clkb trig vdd vdd sg13_lv_pmos w=2u l=0.13u ; balances xclkbn

* POLARITY LATCH
* Open while trig is low and closed by its rising edge, which is all the kick needs,
* since trig stays high past the kick. The pair is a plain cross-coupled one with no
* clocked device in its loop, so it regenerates as fast as the slow corner allows.
xpolbn polb pol vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives one write stack, 2 um of gate
xpolbp polb pol vdd vdd sg13_lv_pmos w=1u l=0.13u ; balances xpolbn
xlan la lb vss vss sg13_lv_nmos w=1u l=0.13u ; latch pair, small beside its own load of filter and write drains
xlap la lb vdd vdd sg13_lv_pmos w=1u l=0.13u ; as xlan, weak so that a write stack overpowers it
xlbn lb la vss vss sg13_lv_nmos w=1u l=0.13u ; as xlan
xlbp lb la vdd vdd sg13_lv_pmos w=1u l=0.13u ; as xlap
xwa1 la pol wa vss sg13_lv_nmos w=2u l=0.13u ; two in series pull la well under the trip against xlap
xwa2 wa clkb vss vss sg13_lv_nmos w=2u l=0.13u ; as xwa1
xwb1 lb polb wb vss sg13_lv_nmos w=2u l=0.13u ; as xwa1
xwb2 wb clkb vss vss sg13_lv_nmos w=2u l=0.13u ; as xwa1

* SIDE SELECT
* A filter pulls fnb low only while lb is a threshold above la, and fpb only while la
* is a threshold above lb, so a latch that hangs leaves both selects down rather than
* both up. The low-trip select inverters drop the old select as soon as the latch
* starts to move.
xfnn fnb lb la vss sg13_lv_nmos w=0.5u l=0.13u ; filter, small so its charge cannot flip the latch
xfnp fnb lb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; restores fnb when lb falls, as xfnn
xfpn fpb la lb vss sg13_lv_nmos w=0.5u l=0.13u ; as xfnn
xfpp fpb la vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; as xfnp
xselnn seln fnb vss vss sg13_lv_nmos w=1.2u l=0.13u ; low trip, seln falls while fnb is still near the rail
xselnp seln fnb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; rises into 13 um of gate well ahead of d2 when pol meets its set-up time
xselpn selp fpb vss vss sg13_lv_nmos w=1.2u l=0.13u ; as xselnn
xselpp selp fpb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; as xselnp

* PULSE TIMER
* x falls at the starved rate once d2 rises and a side is selected, and late ends the
* kick when x has crossed the trip of its gate. x is restored whenever no side is
* selected and is held weakly until a kick gate rises, so a latch that settles after
* d2 still gets its kick on one side. The late pull-down also waits for gn and gp,
* so the header cannot come back on while a drive gate is still low after d2 falls.
xxp x d2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; restores x after d2 falls, off the d2 critical load
xxn x d2 xd vss sg13_lv_nmos w=1.25u l=0.13u ; switch in triode, widened to make up for xxdn and the restore drains on x
xxdn xd seln xs vss sg13_lv_nmos w=6u l=0.13u ; wide so a full select adds little to the switch
xxdp xd selp xs vss sg13_lv_nmos w=6u l=0.13u ; as xxdn
xxh1 xh kn vdd vdd sg13_lv_pmos w=0.2u l=0.13u ; holds x against a half-on select, weak beside the starved pull-down
xxh2 x kp xh vdd sg13_lv_pmos w=0.2u l=0.13u ; as xxh1
xxr1 xr1 seln vdd vdd sg13_lv_pmos w=0.35u l=0.13u ; restores x while neither side is selected, small to spare x
xxr2 x selp xr1 vdd sg13_lv_pmos w=0.35u l=0.13u ; as xxr1
xxr3 xr2 selp vdd vdd sg13_lv_pmos w=0.35u l=0.13u ; mirrors xxr1 and xxr2, so both sides see the same load on x
xxr4 x seln xr2 vdd sg13_lv_pmos w=0.35u l=0.13u ; as xxr3
xxs xs vb_dly vss vss sg13_lv_nmos w=10u l=0.13u ; 200 uA at 20 uA/um sets the width
xxf1 x late xf vss sg13_lv_nmos w=2u l=0.13u ; snaps x low once late starts to rise
xxf2 xf d2 vss vss sg13_lv_nmos w=0.6u l=0.13u ; releases the snap when d2 falls
xlatep1 late x vdd vdd sg13_lv_pmos w=6u l=0.13u ; drives the kills and lh1, about 30 fF
xlatep2 late en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; en low holds late high, minimum
xlaten1 late x lates1 vss sg13_lv_nmos w=1u l=0.13u ; reset only, resolves within 1.5 ns at slow
xlaten2 lates1 en lates2 vss sg13_lv_nmos w=1u l=0.13u ; as xlaten1
xlaten3 lates2 gn lates3 vss sg13_lv_nmos w=1u l=0.13u ; as xlaten1
xlaten4 lates3 gp vss vss sg13_lv_nmos w=1u l=0.13u ; as xlaten1
xlh1n lh1 late vss vss sg13_lv_nmos w=1.5u l=0.13u ; header turn-off edge, fanout of four
xlh1p lh1 late vdd vdd sg13_lv_pmos w=1u l=0.2u ; reset edge only, long l for leakage with en low
xlh2n lh2 lh1 vss vss sg13_lv_nmos w=1u l=0.13u ; reset edge only
xlh2p lh2 lh1 vdd vdd sg13_lv_pmos w=6u l=0.13u ; drives the 16 um header gate, about 30 fF
xhead vh lh2 vdd vdd sg13_lv_pmos w=16u l=0.13u ; shared header, stacks the drive pmos off with en low

* KN SIDE
xgnp1 gn kn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper holds gn while kn is low
xgnp2 gn seln vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; holds gn high when kp is selected
xgnp3 gn d2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; holds gn high between pulses, so kn has one idle state
xgnn1 gn d2 gns vss sg13_lv_nmos w=2.5u l=0.13u ; d2 at the top of the stack, 5 fF on d2
xgnn2 gns seln vss vss sg13_lv_nmos w=6u l=0.13u ; static, wide so the stack acts like one device
xknp kn gn vh vdd sg13_lv_pmos w=6u l=0.13u ; 43 ps rise into about 20 fF at typ
xknn kn gn vss vss sg13_lv_nmos w=2u l=0.13u ; holds kn under 30 mV against the kill's coupling
xknk kn late vss vss sg13_lv_nmos w=6u l=0.13u ; ends the kick, outruns 6 um of drive pmos

* KP SIDE
xgpp1 gp kp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; as xgnp1
xgpp2 gp selp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; as xgnp2
xgpp3 gp d2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; as xgnp3
xgpn1 gp d2 gps vss sg13_lv_nmos w=2.5u l=0.13u ; as xgnn1
xgpn2 gps selp vss vss sg13_lv_nmos w=6u l=0.13u ; as xgnn2
xkpp kp gp vh vdd sg13_lv_pmos w=6u l=0.13u ; as xknp
xkpn kp gp vss vss sg13_lv_nmos w=2u l=0.13u ; as xknn
xkpk kp late vss vss sg13_lv_nmos w=6u l=0.13u ; as xknk
.ends kick_drv
