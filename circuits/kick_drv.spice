.subckt kick_drv trig pol en d2 vb_dly kp kn vdd vss
* CLOCK
xclkbn clkb trig vss vss sg13_lv_nmos w=0.5u l=0.13u ; fanout of three into the latch gates
xclkbp clkb trig vdd vdd sg13_lv_pmos w=1u l=0.13u ; balances xclkbn

* MASTER LATCH
xpolbn polb pol vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, setup time is 0.3 ns
xpolbp polb pol vdd vdd sg13_lv_pmos w=0.25u l=0.13u ; balances xpolbn
xm1tn polb clkb m1 vss sg13_lv_nmos w=0.3u l=0.13u ; open while trig is low
xm1tp polb trig m1 vdd sg13_lv_pmos w=0.3u l=0.13u ; pairs with xm1tn
xm2n m2 m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives s1 through the slave gate
xm2p m2 m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; balances xm2n
xm3n m3 m2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives s2 and the master keeper
xm3p m3 m2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; balances xm3n
xm3tn m3 trig m1 vss sg13_lv_nmos w=0.15u l=0.13u ; keeper loop while trig is high, minimum
xm3tp m3 clkb m1 vdd sg13_lv_pmos w=0.15u l=0.13u ; pairs with xm3tn

* SLAVE LATCH
* Both slave nodes are written at once from m2 and m3, so the two selects settle together.
xs1tn m2 trig s1 vss sg13_lv_nmos w=0.6u l=0.13u ; open while trig is high, 0.6 um beats the keeper
xs1tp m2 clkb s1 vdd sg13_lv_pmos w=0.6u l=0.13u ; pairs with xs1tn
xs2tn m3 trig s2 vss sg13_lv_nmos w=0.6u l=0.13u ; as xs1tn
xs2tp m3 clkb s2 vdd sg13_lv_pmos w=0.6u l=0.13u ; as xs1tp
xk1n s1 s2 vss vss sg13_lv_nmos w=0.15u l=0.13u ; cross-coupled keeper, minimum
xk1p s1 s2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; cross-coupled keeper, minimum
xk2n s2 s1 vss vss sg13_lv_nmos w=0.15u l=0.13u ; cross-coupled keeper, minimum
xk2p s2 s1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; cross-coupled keeper, minimum

* SIDE SELECT
xselnn seln s2 vss vss sg13_lv_nmos w=0.6u l=0.13u ; seln is the captured pol, 7 um of gate
xselnp seln s2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; rising select settles about 70 ps before d2 at slow
xselpn selp s1 vss vss sg13_lv_nmos w=0.6u l=0.13u ; as xselnn
xselpp selp s1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; as xselnp

* PULSE TIMER
* x falls at the starved rate once d2 rises, and late ends the kick when x has crossed the
* trip of its gate. The late pull-down also waits for gn and gp, so the header cannot come
* back on while a drive gate is still low after d2 falls.
xxp x d2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; restores x after d2 falls, off the d2 critical load
xxn x d2 xs vss sg13_lv_nmos w=1u l=0.13u ; switch, stays in triode at 200 uA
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
