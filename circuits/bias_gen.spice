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
* A trip of the copy only shows that the lines have passed about 130 mV below their
* settled level, so ready waits for the weak pull-up of settle before it rises.
* settle falls as soon as sense passes the nmos threshold, which adds nothing to
* the detection of a missing iref.
xsettlep settlew sense vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; minimum, keeps the long gate off sense
xsettlew settle vss settlew vdd sg13_lv_pmos w=0.15u l=40u  ; 0.08 to 0.13 uA into settle
xsettlen settle sense vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum, outruns the pull-up once sense rises
xsettlec settle vss cap_cmim w=4.5u l=4.5u  ; 31 fF, about 190 ns at slow and 150 ns at fast from the pull-up
xsettlebn settleb settle vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum, settle moves slowly
xsettlebp settleb settle vdd vdd sg13_lv_pmos w=0.15u l=0.3u  ; long l trims the crowbar while settle crosses
xsettledn settled settleb vss vss sg13_lv_nmos w=0.3u l=0.13u  ; drives the nand input
xsettledp settled settleb vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; drives the nand input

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
