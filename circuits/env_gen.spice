.subckt env_gen trig en cs win d2 vb_tail vb_dly vdd vss
* RUN FLIP-FLOP
xenbn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static, minimum
xenbp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; static, minimum
xarmp1 arma enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; three in series still beat the keeper
xarmp2 armc run arma vdd sg13_lv_pmos w=0.5u l=0.13u  ; three in series still beat the keeper
xarmp3 arm trig armc vdd sg13_lv_pmos w=0.5u l=0.13u  ; three in series still beat the keeper
xarmn1 arm run vss vss sg13_lv_nmos w=0.3u l=0.13u  ; disarms once run is up, twice the keeper
xarmn2 arm enb vss vss sg13_lv_nmos w=0.3u l=0.13u  ; en low disarms, twice the keeper
xarmbn armb arm vss vss sg13_lv_nmos w=0.15u l=0.13u  ; keeper inverter, minimum
xarmbp armb arm vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; keeper inverter, minimum
xarmkp arm armb vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; weak keeper, minimum
xarmkn1 arm armb armk vss sg13_lv_nmos w=0.15u l=0.13u  ; weak keeper, minimum
xarmkn2 armk trig vss vss sg13_lv_nmos w=0.15u l=0.13u  ; weak keeper, minimum
xslaven1 slave trig slaves vss sg13_lv_nmos w=5u l=0.13u  ; pulls slave (about 20 fF) down 33 ps after trig
xslaven2 slaves arm vss vss sg13_lv_nmos w=5u l=0.13u  ; pulls slave (about 20 fF) down 33 ps after trig
xrstp slave half3 vdd vdd sg13_lv_pmos w=5u l=0.13u  ; lifts slave early in the half3 ramp
xenp slave en vdd vdd sg13_lv_pmos w=2u l=0.13u  ; clears run within 0.2 ns of en falling
xslkp slave run vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; weak keeper, minimum
xslkn slave run vss vss sg13_lv_nmos w=0.15u l=0.3u  ; weak keeper, long so reset and en win
xrunn run slave vss vss sg13_lv_nmos w=1.5u l=0.13u  ; ends run 80 ps after slave rises
xrunp run slave vddsw vdd sg13_lv_pmos w=6u l=0.13u  ; lifts run (about 30 fF) 40 ps after slave falls
xrstn run tap3 vss vss sg13_lv_nmos w=2u l=0.13u  ; helps run down once tap3 is up

* DELAY LINE
xhalf1p half1 run vdd vdd sg13_lv_pmos w=6u l=0.13u  ; fast edge into about 20 um of gate
xhalf1n half1 run half1s vss sg13_lv_nmos w=5u l=0.13u  ; wide so the starving device keeps its headroom at slow
xhalf1s half1s vb_dly vss vss sg13_lv_nmos w=19.4u l=0.3u  ; a third wider than the other half stages to even out tap1
xtap1p tap1 half1 vdd vdd sg13_lv_pmos w=3.5u l=0.13u  ; fast edge into about 9.5 um of gate
xtap1n tap1 half1 tap1s vss sg13_lv_nmos w=4u l=0.13u  ; wide so the starving device keeps its headroom at slow
xtap1s tap1s vb_dly vss vss sg13_lv_nmos w=8.17u l=0.3u  ; about 40 uA/um at l=0.3, sets half a tau
xhalf2p half2 tap1 vdd vdd sg13_lv_pmos w=6u l=0.13u  ; fast edge into about 20 um of gate
xhalf2n half2 tap1 half2s vss sg13_lv_nmos w=5u l=0.13u  ; wide so the starving device keeps its headroom at slow
xhalf2s half2s vb_dly vss vss sg13_lv_nmos w=14.59u l=0.3u  ; about 40 uA/um at l=0.3, sets half a tau
xtap2p tap2 half2 vdd vdd sg13_lv_pmos w=3.5u l=0.13u  ; fast edge into about 9.5 um of gate
xtap2n tap2 half2 tap2s vss sg13_lv_nmos w=4u l=0.13u  ; wide so the starving device keeps its headroom at slow
xtap2s tap2s vb_dly vss vss sg13_lv_nmos w=8.17u l=0.3u  ; about 40 uA/um at l=0.3, sets half a tau
xhalf3p half3 tap2 vdd vdd sg13_lv_pmos w=6u l=0.13u  ; fast edge into about 20 um of gate
xhalf3n half3 tap2 half3s vss sg13_lv_nmos w=5u l=0.13u  ; wide so the starving device keeps its headroom at slow
xhalf3s half3s vb_dly vss vss sg13_lv_nmos w=14.59u l=0.3u  ; about 40 uA/um at l=0.3, sets half a tau
xtap3p tap3 half3 vdd vdd sg13_lv_pmos w=3.5u l=0.13u  ; fast edge into about 9.5 um of gate
xtap3n tap3 half3 tap3s vss sg13_lv_nmos w=4u l=0.13u  ; wide so the starving device keeps its headroom at slow
xtap3s tap3s vb_dly vss vss sg13_lv_nmos w=8.17u l=0.3u  ; about 40 uA/um at l=0.3, sets half a tau
xhalf4p half4 tap3 vdd vdd sg13_lv_pmos w=6u l=0.13u  ; fast edge into about 20 um of gate
xhalf4n half4 tap3 half4s vss sg13_lv_nmos w=5u l=0.13u  ; wide so the starving device keeps its headroom at slow
xhalf4s half4s vb_dly vss vss sg13_lv_nmos w=14.59u l=0.3u  ; about 40 uA/um at l=0.3, sets half a tau
xtap4p tap4 half4 vdd vdd sg13_lv_pmos w=3.5u l=0.13u  ; fast edge into about 9.5 um of gate
xtap4n tap4 half4 tap4s vss sg13_lv_nmos w=4u l=0.13u  ; wide so the starving device keeps its headroom at slow
xtap4s tap4s vb_dly vss vss sg13_lv_nmos w=8.17u l=0.3u  ; about 40 uA/um at l=0.3, sets half a tau

* LOAD TRIM
xhalf2capn vss half2 vss vss sg13_lv_nmos w=2.67u l=0.13u  ; tops half2 up to 20 um of gate
xhalf2capp vdd half2 vdd vdd sg13_lv_pmos w=5.33u l=0.13u  ; tops half2 up to 20 um of gate
xhalf4capn vss half4 vss vss sg13_lv_nmos w=2.5u l=0.13u  ; tops half4 up to 20 um of gate
xhalf4capp vdd half4 vdd vdd sg13_lv_pmos w=5u l=0.13u  ; tops half4 up to 20 um of gate
xtap4capn vss tap4 vss vss sg13_lv_nmos w=2.5u l=0.13u  ; tops tap4 up to 9.5 um of gate
xtap4capp vdd tap4 vdd vdd sg13_lv_pmos w=5u l=0.13u  ; tops tap4 up to 9.5 um of gate

* DECODER
* Each step is decoded from the node one stage before its tap, so the pre-gate
* switches alongside the tap inverter and the steps trail their taps by two stages.
xs1bp1 s1bs run vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; series pull-up, sets the s1 off delay
xs1bp2 s1b tap3 s1bs vdd sg13_lv_pmos w=0.3u l=0.13u  ; series pull-up, sets the s1 off delay
xs1bn1 s1b run vss vss sg13_lv_nmos w=0.83u l=0.13u  ; 80 ps from run to the s1 current
xs1bn2 s1b tap3 vss vss sg13_lv_nmos w=0.2u l=0.13u  ; holds s1 on after run falls, small
xs2prep1 s2pre half3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; holds s2 on after half1 rises, small
xs2prep2 s2pre half1 vdd vdd sg13_lv_pmos w=1.62u l=0.13u  ; 80 ps from half1 to the s2 current
xs2pren1 s2pre half3 s2pres vss sg13_lv_nmos w=0.42u l=0.13u  ; series pair sets the s2 off delay
xs2pren2 s2pres half1 vss vss sg13_lv_nmos w=0.57u l=0.13u  ; series pair sets the s2 off delay
* half1 releases s4 as well, just after s8, so the tank peaks as s8 lets go
* instead of creeping up on the 7-unit plateau.
xs4prep1 s4pres half1 vdd vdd sg13_lv_pmos w=3.3u l=0.13u  ; series pair, twice the single 1.63 um pull-up
xs4prep2 s4pre half2 s4pres vdd sg13_lv_pmos w=3.3u l=0.13u  ; series pair, twice the single 1.63 um pull-up
xs4pren1 s4pre half2 vss vss sg13_lv_nmos w=0.47u l=0.13u  ; sets the s4 off delay from tap1
xs4pren2 s4pre half1 vss vss sg13_lv_nmos w=0.47u l=0.13u  ; releases s4 just after s8
xs8prep1 s8pres half1 vdd vdd sg13_lv_pmos w=11.8u l=0.13u  ; series pair, 80 ps from half3 to the s8 current
xs8prep2 s8pre half3 s8pres vdd sg13_lv_pmos w=11.8u l=0.13u  ; series pair, 80 ps from half3 to the s8 current
xs8pren1 s8pre half1 vss vss sg13_lv_nmos w=2.17u l=0.13u  ; sets the s8 off delay
xs8pren2 s8pre half3 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; holds s8 off before half3 falls, small
xs2bn s2b s2pre vss vss sg13_lv_nmos w=0.3u l=0.13u  ; taper stage, fanout about 3
xs2bp s2b s2pre vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; taper stage, fanout about 3
xs4bn s4b s4pre vss vss sg13_lv_nmos w=0.6u l=0.13u  ; taper stage, fanout about 3
xs4bp s4b s4pre vdd vdd sg13_lv_pmos w=1.2u l=0.13u  ; taper stage, fanout about 3
xs8bn s8b s8pre vss vss sg13_lv_nmos w=1.2u l=0.13u  ; taper stage, fanout about 3
xs8bp s8b s8pre vdd vdd sg13_lv_pmos w=2.4u l=0.13u  ; taper stage, fanout about 3

* SWITCH DRIVERS
* The driver and run pull-ups hang on vddsw, which en low cuts off, so their
* off-state leakage is stacked behind the header.
xhdr vddsw enb vdd vdd sg13_lv_pmos w=16u l=0.2u  ; under 50 mV drop while a driver fires
xhdrc vddsw vss cap_cmim w=16u l=16u  ; 0.38 pF, holds vddsw while s8 charges 55 fF
xs1n s1 s1b vss vss sg13_lv_nmos w=0.45u l=0.13u  ; drives the 4 um switch (about 7 fF)
xs1p s1 s1b vddsw vdd sg13_lv_pmos w=0.8u l=0.13u  ; drives the 4 um switch (about 7 fF)
xs2n s2 s2b vss vss sg13_lv_nmos w=0.9u l=0.13u  ; drives the 8 um switch (about 14 fF)
xs2p s2 s2b vddsw vdd sg13_lv_pmos w=1.2u l=0.13u  ; drives the 8 um switch (about 14 fF)
xs4n s4 s4b vss vss sg13_lv_nmos w=1.8u l=0.13u  ; drives the 16 um switch (about 28 fF)
xs4p s4 s4b vddsw vdd sg13_lv_pmos w=2.4u l=0.13u  ; drives the 16 um switch (about 28 fF)
xs8n s8 s8b vss vss sg13_lv_nmos w=3.6u l=0.13u  ; drives the 32 um switch (about 55 fF)
xs8p s8 s8b vddsw vdd sg13_lv_pmos w=4.8u l=0.13u  ; drives the 32 um switch (about 55 fF)

* TAP 2 OUTPUT
xd2p d2 half2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u  ; drives 10 fF as fast as tap2 rises
xd2n d2 half2 d2s vss sg13_lv_nmos w=0.8u l=0.13u  ; triode, the starving device sets the fall
xd2s d2s vb_dly vss vss sg13_lv_nmos w=2.2u l=0.3u  ; starved like tap2 so d2 falls with it

* TAIL STEPS
* Each unit is eighteen 0.27/0.3 um fingers, the finger of the reference stack in
* bias_gen, so the unit current follows iref over process and temperature. Units
* with other fingers or lengths drift by 13 to 90% against the stack.
xs1sw cs s1 s1m vss sg13_lv_nmos w=4u l=0.13u  ; 4 um a unit, under 0.1 V drop at slow
xs1m s1m vb_tail vss vss sg13_lv_nmos w=4.86u l=0.3u ng=18  ; one unit, about 170 uA at typ with 0.3 V on its drain
xs2sw cs s2 s2m vss sg13_lv_nmos w=8u l=0.13u ng=2  ; 4 um a unit, under 0.1 V drop at slow
xs2m s2m vb_tail vss vss sg13_lv_nmos w=9.72u l=0.3u ng=36  ; two units
xs4sw cs s4 s4m vss sg13_lv_nmos w=16u l=0.13u ng=4  ; 4 um a unit, under 0.1 V drop at slow
xs4m s4m vb_tail vss vss sg13_lv_nmos w=19.44u l=0.3u ng=72  ; four units
xs8sw cs s8 s8m vss sg13_lv_nmos w=32u l=0.13u ng=8  ; 4 um a unit, under 0.1 V drop at slow
xs8m s8m vb_tail vss vss sg13_lv_nmos w=38.88u l=0.3u ng=144  ; eight units

* TAIL KICK CANCEL
* A unit drain that steps from vss to about 0.3 V pushes gate charge into vb_tail,
* which lifted the line by 15 mV and the unit current by 10% during s8. Each step
* gets an inverted copy of its switch gate that takes the charge back through a MIM.
xs1cn s1cancel s1 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum, drives 2 fF
xs1cp s1cancel s1 vddsw vdd sg13_lv_pmos w=0.6u l=0.13u  ; minimum, drives 2 fF
xs1cc vb_tail s1cancel cap_cmim w=1.15u l=1.15u  ; 2 fF, the smallest MIM, about 1.5 fC a unit
xs2cn s2cancel s2 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum, drives 3 fF
xs2cp s2cancel s2 vddsw vdd sg13_lv_pmos w=0.6u l=0.13u  ; minimum, drives 3 fF
xs2cc vb_tail s2cancel cap_cmim w=1.31u l=1.31u  ; 2.6 fF for two units
xs4cn s4cancel s4 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum, drives 5 fF
xs4cp s4cancel s4 vddsw vdd sg13_lv_pmos w=0.6u l=0.13u  ; minimum, drives 5 fF
xs4cc vb_tail s4cancel cap_cmim w=1.85u l=1.85u  ; 5.2 fF for four units
xs8cn s8cancel s8 vss vss sg13_lv_nmos w=0.6u l=0.13u  ; follows s8 within 15 ps into 10 fF
xs8cp s8cancel s8 vddsw vdd sg13_lv_pmos w=1.2u l=0.13u  ; follows s8 within 15 ps into 10 fF
xs8cc vb_tail s8cancel cap_cmim w=2.6u l=2.6u  ; 10 fF for eight units

* WINDOW
xrunbn runb run vss vss sg13_lv_nmos w=0.5u l=0.13u  ; drives the 2 um stretch pull-up
xrunbp runb run vdd vdd sg13_lv_pmos w=1u l=0.13u  ; drives the 2 um stretch pull-up
xstretchp stretch runb vdd vdd sg13_lv_pmos w=2u l=0.2u  ; charges the stretch node in about 100 ps, long to cut leakage
xstretchn stretch runb stretchs vss sg13_lv_nmos w=1.5u l=0.13u  ; kept wide so the starving device sets the ramp
xstretchs stretchs vb_dly vss vss sg13_lv_nmos w=0.52u l=0.6u  ; about 15 uA, long l so the ramp speeds up at slow and offsets the slower line
xstretchc stretch vss cap_cmim w=3.4u l=3.4u  ; 17 fF, about 1.6 ns from run falling to the detector threshold
xstretchbn stretchb stretch vss vss sg13_lv_nmos w=1u l=0.13u  ; wide detector to follow the slow ramp near threshold
xstretchbp stretchb stretch vdd vdd sg13_lv_pmos w=2u l=0.13u  ; wide detector to follow the slow ramp near threshold
xstretchdn stretchd stretchb vss vss sg13_lv_nmos w=0.5u l=0.13u  ; restores a sharp edge, minimum
xstretchdp stretchd stretchb vdd vdd sg13_lv_pmos w=1u l=0.13u  ; restores a sharp edge, minimum
xwinbn1 winb en winbs vss sg13_lv_nmos w=1.5u l=0.13u  ; fanout about 3 into the win driver
xwinbn2 winbs stretchd vss vss sg13_lv_nmos w=1.5u l=0.13u  ; fanout about 3 into the win driver
xwinbn3 winbs run vss vss sg13_lv_nmos w=1u l=0.13u  ; opens win with run, small to spare run
xwinbp1 winb en vdd vdd sg13_lv_pmos w=1u l=0.13u  ; fanout about 3 into the win driver
xwinbp2 winb stretchd winbp vdd sg13_lv_pmos w=2u l=0.13u  ; fanout about 3 into the win driver
xwinbp3 winbp run vdd vdd sg13_lv_pmos w=1u l=0.13u  ; opens win with run, small to spare run
xwinn win winb vss vss sg13_lv_nmos w=2u l=0.13u  ; drives 60 fF in about 60 ps
xwinp win winb vdd vdd sg13_lv_pmos w=6u l=0.2u  ; drives 60 fF in about 60 ps, l=0.2 cuts leakage
.ends env_gen
