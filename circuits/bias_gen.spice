.subckt bias_gen iref en ready vb_tail vb_buf vb_dly vdd vss
* REFERENCE
* Six l=0.3 devices in series, each of six 0.27 um fingers, carry iref at the gate
* voltage of the single 0.25/0.3 diode they replace, so every line keeps its
* density while the reference grows to 2.9 um2.
xref1 iref iref ref1 vss sg13_lv_nmos w=1.62u l=0.3u ng=6  ; the stack runs like one l=0.3 device at 40 uA/um, within 2 mV of the old diode at every corner, 3 mV sigma
xref2 ref1 iref ref2 vss sg13_lv_nmos w=1.62u l=0.3u ng=6  ; as xref1
xref3 ref2 iref ref3 vss sg13_lv_nmos w=1.62u l=0.3u ng=6  ; as xref1
xref4 ref3 iref ref4 vss sg13_lv_nmos w=1.62u l=0.3u ng=6  ; as xref1
xref5 ref4 iref ref5 vss sg13_lv_nmos w=1.62u l=0.3u ng=6  ; as xref1
xref6 ref5 iref vss vss sg13_lv_nmos w=1.62u l=0.3u ng=6  ; as xref1

* ENABLE INVERTER
xenbn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static node, minimum leakage
xenbp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; static node, minimum leakage

* LINE SWITCHES
xtailpn tailin en iref vss sg13_lv_nmos w=0.5u l=0.13u  ; passes under 1 uA of settling current
xtailpp tailin enb iref vdd sg13_lv_pmos w=4u l=0.13u  ; keeps the pass on at slow, where nmos vgs is low
xbufpn bufin en iref vss sg13_lv_nmos w=0.5u l=0.13u  ; as tail pass
xbufpp bufin enb iref vdd sg13_lv_pmos w=4u l=0.13u  ; as tail pass
xdlypn dlyin en iref vss sg13_lv_nmos w=0.5u l=0.13u  ; as tail pass
xdlypp dlyin enb iref vdd sg13_lv_pmos w=4u l=0.13u  ; as tail pass

* SERIES RESISTORS
xtailr tailin vb_tail vss rhigh w=0.5u l=3.5u  ; 11 kohm, isolates the line and damps kickback
xbufr bufin vb_buf vss rhigh w=0.5u l=3.5u  ; 11 kohm, as tail
xdlyr dlyin vb_dly vss rhigh w=0.5u l=3.5u  ; 11 kohm, as tail

* DECOUPLING
xtailc vb_tail vss cap_cmim w=28u l=28u  ; 1.2 pF, holds the tail gates' charge step under 5%
xbufc vb_buf vss cap_cmim w=28u l=28u  ; 1.2 pF, buffer sinks load the line like the tail
xdlyc vb_dly vss cap_cmim w=16u l=16u  ; 0.4 pF against about 110 um of starving gate, 6 to 11 mV kick a pulse

* OFF STATE PULLS
xtailoff vb_tail enb vss vss sg13_lv_nmos w=0.5u l=0.13u  ; discharges 1.2 pF in about 10 ns
xbufoff vb_buf enb vss vss sg13_lv_nmos w=0.5u l=0.13u  ; as tail pull
xdlyoff vb_dly en vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; lifts the starving gates to vdd

* BIAS GOOD
* A copy of the reference on vb_dly holds sense low against a weak pull-up. The
* copy sits on the line rather than on iref because iref settles ahead of the
* lines, and the starving devices on vb_dly are the ones that end run.
* The en switch sits at the supply end of the pull-up, whose gate stays at vss.
* At the sense end it would empty the long channel into sense as en rises and
* hold ready low for about 200 ns. Here the channel forms from sense instead,
* which pulls sense briefly below vss, the good side.
xsenses sensew enb vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; minimum, cuts the pull-up with en low
xsensep sense vss sensew vdd sg13_lv_pmos w=0.15u l=40u  ; 0.08 to 0.13 uA, the detector's whole draw, its own channel keeps sense slow
xcopy1 sense vb_dly copy1 vss sg13_lv_nmos w=0.15u l=0.3u  ; sixteen in series, a 1:30 copy that outruns the pull-up above about 3 uA of iref
xcopy2 copy1 vb_dly copy2 vss sg13_lv_nmos w=0.15u l=0.3u  ; as xcopy1
xcopy3 copy2 vb_dly copy3 vss sg13_lv_nmos w=0.15u l=0.3u  ; as xcopy1
xcopy4 copy3 vb_dly copy4 vss sg13_lv_nmos w=0.15u l=0.3u  ; as xcopy1
xcopy5 copy4 vb_dly copy5 vss sg13_lv_nmos w=0.15u l=0.3u  ; as xcopy1
xcopy6 copy5 vb_dly copy6 vss sg13_lv_nmos w=0.15u l=0.3u  ; as xcopy1
xcopy7 copy6 vb_dly copy7 vss sg13_lv_nmos w=0.15u l=0.3u  ; as xcopy1
xcopy8 copy7 vb_dly copy8 vss sg13_lv_nmos w=0.15u l=0.3u  ; as xcopy1
xcopy9 copy8 vb_dly copy9 vss sg13_lv_nmos w=0.15u l=0.3u  ; as xcopy1
xcopy10 copy9 vb_dly copy10 vss sg13_lv_nmos w=0.15u l=0.3u  ; as xcopy1
xcopy11 copy10 vb_dly copy11 vss sg13_lv_nmos w=0.15u l=0.3u  ; as xcopy1
xcopy12 copy11 vb_dly copy12 vss sg13_lv_nmos w=0.15u l=0.3u  ; as xcopy1
xcopy13 copy12 vb_dly copy13 vss sg13_lv_nmos w=0.15u l=0.3u  ; as xcopy1
xcopy14 copy13 vb_dly copy14 vss sg13_lv_nmos w=0.15u l=0.3u  ; as xcopy1
xcopy15 copy14 vb_dly copy15 vss sg13_lv_nmos w=0.15u l=0.3u  ; as xcopy1
xcopy16 copy15 vb_dly vss vss sg13_lv_nmos w=0.15u l=0.3u  ; as xcopy1

* SETTLING DELAY
* settle charges from a copy of vb_buf, so the delay waits for the lines to come
* up and then runs about 0.2 us. Gate capacitance times it rather than MIM, whose
* corner would add to the lines' own spread between slow and fast.
xtc1 tbias vb_buf tc1 vss sg13_lv_nmos w=0.27u l=0.3u  ; twenty-four in series at the reference's 0.27 um fingers, a 1:24 copy, 0.40 uA at every corner
xtc2 tc1 vb_buf tc2 vss sg13_lv_nmos w=0.27u l=0.3u  ; as xtc1
xtc3 tc2 vb_buf tc3 vss sg13_lv_nmos w=0.27u l=0.3u  ; as xtc1
xtc4 tc3 vb_buf tc4 vss sg13_lv_nmos w=0.27u l=0.3u  ; as xtc1
xtc5 tc4 vb_buf tc5 vss sg13_lv_nmos w=0.27u l=0.3u  ; as xtc1
xtc6 tc5 vb_buf tc6 vss sg13_lv_nmos w=0.27u l=0.3u  ; as xtc1
xtc7 tc6 vb_buf tc7 vss sg13_lv_nmos w=0.27u l=0.3u  ; as xtc1
xtc8 tc7 vb_buf tc8 vss sg13_lv_nmos w=0.27u l=0.3u  ; as xtc1
xtc9 tc8 vb_buf tc9 vss sg13_lv_nmos w=0.27u l=0.3u  ; as xtc1
xtc10 tc9 vb_buf tc10 vss sg13_lv_nmos w=0.27u l=0.3u  ; as xtc1
xtc11 tc10 vb_buf tc11 vss sg13_lv_nmos w=0.27u l=0.3u  ; as xtc1
xtc12 tc11 vb_buf tc12 vss sg13_lv_nmos w=0.27u l=0.3u  ; as xtc1
xtc13 tc12 vb_buf tc13 vss sg13_lv_nmos w=0.27u l=0.3u  ; as xtc1
xtc14 tc13 vb_buf tc14 vss sg13_lv_nmos w=0.27u l=0.3u  ; as xtc1
xtc15 tc14 vb_buf tc15 vss sg13_lv_nmos w=0.27u l=0.3u  ; as xtc1
xtc16 tc15 vb_buf tc16 vss sg13_lv_nmos w=0.27u l=0.3u  ; as xtc1
xtc17 tc16 vb_buf tc17 vss sg13_lv_nmos w=0.27u l=0.3u  ; as xtc1
xtc18 tc17 vb_buf tc18 vss sg13_lv_nmos w=0.27u l=0.3u  ; as xtc1
xtc19 tc18 vb_buf tc19 vss sg13_lv_nmos w=0.27u l=0.3u  ; as xtc1
xtc20 tc19 vb_buf tc20 vss sg13_lv_nmos w=0.27u l=0.3u  ; as xtc1
xtc21 tc20 vb_buf tc21 vss sg13_lv_nmos w=0.27u l=0.3u  ; as xtc1
xtc22 tc21 vb_buf tc22 vss sg13_lv_nmos w=0.27u l=0.3u  ; as xtc1
xtc23 tc22 vb_buf tc23 vss sg13_lv_nmos w=0.27u l=0.3u  ; as xtc1
xtc24 tc23 vb_buf tcf vss sg13_lv_nmos w=0.27u l=0.3u  ; as xtc1
xtce tcf en tcg vss sg13_lv_nmos w=0.3u l=0.13u  ; cuts the copy while en is low
xtcr tcg readyb vss vss sg13_lv_nmos w=0.3u l=0.13u  ; cuts the copy once ready is high, so the delay draws nothing idle
xtp tbias tbias vdd vdd sg13_lv_pmos w=1.5u l=2u  ; mirror input, long l against the drain swing of settle
xtpu1 tbias en vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; parks the mirror at vdd while en is low, which also gives the node a DC level
xtpu2 tbias readyb vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; parks it once ready is high
xts settle tbias vdd vdd sg13_lv_pmos w=0.5u l=2u  ; a third of the copy, about 0.13 uA into settle
xtcap vdd settle vdd vdd sg13_lv_pmos w=1.6u l=2u  ; inverted up to the trip, sets the delay
xsettlen settle sense vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum, outruns the copy once sense rises
xsettler settle enb vss vss sg13_lv_nmos w=0.15u l=0.13u  ; restarts the delay from zero at every en
xkeep settle readyb vdd vdd sg13_lv_pmos w=0.15u l=2u  ; holds settle once the copy is cut, weaker than xsettlen
xsettlebn settleb settle vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum, leaks least with en low at fast
xsettlebp settleb settle vdd vdd sg13_lv_pmos w=0.15u l=0.3u  ; long l trims the crowbar while settle crosses
xsettledn settled settleb vss vss sg13_lv_nmos w=0.3u l=0.13u  ; drives the nand input
xsettledp settled settleb vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; drives the nand input

* RATE HOLD
* While vb_tail rises, xrc's current flows in xrd and xrm holds settle low as long
* as it exceeds half the delay current, above about 0.09 mV/ns (the end of a 1 us
* ramp of iref rises at 0.14 to 0.21 mV/ns). The diode's log decay keeps the hold
* 0.5 to 1.3 us after the line stops. The hold is armed only when sense is high
* with en up for 0.2 us or more. A ramp from zero and a missing iref do that, the
* short dip of vb_dly after en rises does not. Ready rising disarms it.
xagep1 agem enb vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; minimum, cuts the age pull-up while en is low
xagep2 enage vss agem agem sg13_lv_pmos w=0.15u l=40u  ; about 0.1 uA into xagec, its own well on agem, because a well at vdd added 5 nA to the off current at fast
xagen enage enb vss vss sg13_lv_nmos w=0.15u l=0.13u  ; clears the age while en is low
xagec enage vss cap_cmim w=5.4u l=5.4u  ; 44 fF, arming waits 0.2 to 0.3 us after en rises
xarms1 armb sense arms vss sg13_lv_nmos w=0.15u l=0.13u  ; sets the latch, in series with the age
xarms2 arms enage vss vss sg13_lv_nmos w=0.15u l=0.13u  ; sets the latch, in series with sense
xarmr1 armb readyb vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; clears the latch when ready rises, outruns the keeper pair
xarmr2 armb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; clears the latch while en is low
xarmn arm armb vss vss sg13_lv_nmos w=0.15u l=0.13u  ; static node, minimum
xarmp arm armb vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; static node, minimum
xarmkn1 armb arm armk vss sg13_lv_nmos w=0.15u l=0.13u  ; keeper pair, weak, and minimum l leaks least with en low at fast
xarmkn2 armk arm vss vss sg13_lv_nmos w=0.15u l=0.13u  ; as xarmkn1
xarmkp armb arm vdd vdd sg13_lv_pmos w=0.15u l=1u  ; keeper, long l so set and clear win
xrc vb_tail rated cap_cmim w=22u l=22u  ; 0.73 pF, 66 nA at 0.09 mV/ns
xrsw rated arm rate vss sg13_lv_nmos w=0.3u l=0.13u  ; leaves xrc floating while disarmed, so it takes no charge from vb_tail at wake-up
xrd rate rate vss vss sg13_lv_nmos w=1u l=4u  ; 4 um2 for an 8% sigma on the mirror ratio
xrm settle rate vss vss sg13_lv_nmos w=2u l=4u  ; twice xrd against the delay current

* READY
* en sits at the top of the nand stack and drives the pmos alone, so ready follows
* en within two gate delays and the run flip-flop still clears as en falls.
xrdybn1 readyb en rdybs vss sg13_lv_nmos w=1u l=0.13u  ; fanout about 3 into the ready driver
xrdybn2 rdybs settled vss vss sg13_lv_nmos w=1u l=0.13u  ; fanout about 3 into the ready driver
xrdybp1 readyb en vdd vdd sg13_lv_pmos w=1u l=0.13u  ; fanout about 3 into the ready driver
xrdybp2 readyb settled vdd vdd sg13_lv_pmos w=1u l=0.13u  ; fanout about 3 into the ready driver
xrdyn ready readyb vss vss sg13_lv_nmos w=1u l=0.13u  ; drives about 6.4 um of en gates in env_gen and kick_drv
xrdyp ready readyb vdd vdd sg13_lv_pmos w=2u l=0.13u  ; drives about 6.4 um of en gates in env_gen and kick_drv
.ends bias_gen
