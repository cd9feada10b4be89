.subckt ct_rail en drive sense ct vdd vss
* ENABLE
xenbn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static node, minimum
xenbp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; static node, minimum

* PTAT CORE
* Self-heating is off on every HBT: at tens of nA it is nil, and its thermal node
* stalled the operating point of the whole pulser at ss, -20 C.
* The core and the reference stay on with en low. Switched with en, the
* reference copy kicks c2 through its gate charge, and the 20 nA core then needs
* microseconds to recover, which ct would follow.
xq1 b1 b1 vss vss npn13G2 Nx=1 selft=0  ; unit emitter
xq2 c2 b1 e2 vss npn13G2 Nx=8 selft=0  ; 8:1 gives a delta-Vbe of 54 mV at 27 C
xr1 e2 vss vss rhigh w=0.5u l=837u  ; 2.5 Mohm, about 20 nA a branch at typ
xpa c2 c2 vdd vdd sg13_lv_pmos w=0.5u l=4u  ; unit of every copy, long for the Early effect across supply
xpb b1 c2 vdd vdd sg13_lv_pmos w=0.5u l=4u  ; unit
xc2 vdd c2 cap_cmim w=12u l=12u  ; 0.2 pF, holds c2 against the en edges

* START-UP
* A unit copy of the core pulls sug to vdd once the core runs, against the
* off-state leak of xsud, which holds sug low while the core carries no current.
* sug low turns xsui on, which lifts b1 until the core runs. A start-up gated
* by c2 against b1 alone cannot tell the states apart over supply: the two
* stacked thick-oxide devices that stood here gave pA at -20 C, so the core
* stayed off from a power-up and the operating point had a second, near-zero
* solution.
xsuc sug c2 vdd vdd sg13_lv_pmos w=0.5u l=4u  ; unit copy, about 20 nA once the core runs
xsud sug vss vss vss sg13_lv_nmos w=1u l=0.13u  ; gate at vss: its leak beats the copy's off-state current at ss, -20 C and is far under 20 nA at ff, 85 C
xsui b1 sug vdd vdd sg13_lv_pmos w=0.15u l=2u  ; injects into b1 with sug low, pA with sug at vdd

* REFERENCE
xpc vpt c2 vdd vdd sg13_lv_pmos w=2u l=4u ng=4  ; four units, about 80 nA at typ
xrp vpt vss vss rhigh w=0.5u l=2265u  ; 6.6 Mohm, vpt about 0.6 V, sets ct at 27 C with the 45 uA level at ss, -20 C inside 1.05 V

* BIAS
xpd1 nd1 c2 vdd vdd sg13_lv_pmos w=0.5u l=4u  ; four units in series, a quarter unit into nd
xpd2 nd2 c2 nd1 vdd sg13_lv_pmos w=0.5u l=4u  ; as xpd1
xpd3 nd3 c2 nd2 vdd sg13_lv_pmos w=0.5u l=4u  ; as xpd1
xpd4 nd c2 nd3 vdd sg13_lv_pmos w=0.5u l=4u  ; as xpd1
xnd nd nd vss vss sg13_lv_nmos w=0.5u l=2u  ; unit of the tail and bleed sinks

* LEVEL SHIFT
xqf sense sense ef vss npn13G2 Nx=1 selft=0  ; ef = sense - Vbe, the CTAT half of the reference
xnf efs nd vss vss sg13_lv_nmos w=2u l=2u ng=4  ; four units, about 25 nA, also the idle bleed of the pass
xnfs ef en efs vss sg13_lv_nmos w=0.3u l=0.13u  ; en switch

* ERROR AMPLIFIER
xma a ef t vss sg13_lv_nmos w=1u l=0.5u  ; feedback side
xmb x vpt t vss sg13_lv_nmos w=1u l=0.5u  ; reference side, sinks from x while ct is low
xnts t en ts vss sg13_lv_nmos w=2u l=0.13u  ; en switch
xnt ts nd vss vss sg13_lv_nmos w=22u l=2u ng=44  ; 44 units, about 0.26 uA at typ, sized for the margin at ss, -20 C against the idle current at ff, 85 C
xla a a vdd vdd sg13_lv_pmos w=0.3u l=0.5u  ; mirror input
xlb x a vdd vdd sg13_lv_pmos w=0.9u l=0.5u ng=3  ; three times the input, so x is pulled up with up to three times the tail as ct overshoots

* PASS DRIVE
* x drives the pass through a diode with a resistor at its source, so the pass
* tracks the diode at light load and the resistor adds the gain near 45 uA.
xrs vdd n vss rhigh w=0.5u l=846u  ; 2.5 Mohm
xd x x n n sg13_lv_pmos w=1.2u l=0.13u  ; a fifth of the pass, own n-well
xpass drive x vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2  ; drops about 45 mV at 45 uA at ss, 1.08 V, -20 C with x at its lowest
xxoff x en vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; holds the pass off with en low

* OUTPUT
xriso drive ct vss rppd w=2u l=3.77u  ; 500 ohm, its zero with the output capacitance keeps the phase margin at load
xcmos1 vss ct vss vss sg13_hv_nmos w=440u l=4u ng=40  ; thick oxide, 7.2 pF, 4 um channels so the charge follows a 1 ns pulse, no gate leakage at 85 C
xcmos2 vss ct vss vss sg13_hv_nmos w=440u l=4u ng=40  ; as xcmos1
xcmos3 vss ct vss vss sg13_hv_nmos w=440u l=4u ng=40  ; as xcmos1
xcmos4 vss ct vss vss sg13_hv_nmos w=440u l=4u ng=40  ; as xcmos1
xcmim1 ct vss cap_cmim w=28u l=28u  ; 1.2 pF above the MOS capacitors
xcmim2 ct vss cap_cmim w=28u l=28u  ; as xcmim1
xcmim3 ct vss cap_cmim w=28u l=28u  ; as xcmim1
xcmim4 ct vss cap_cmim w=28u l=28u  ; as xcmim1
xcmim5 ct vss cap_cmim w=28u l=28u  ; as xcmim1
xcmim6 ct vss cap_cmim w=28u l=28u  ; as xcmim1
xcmim7 ct vss cap_cmim w=28u l=28u  ; as xcmim1
xcmim8 ct vss cap_cmim w=28u l=28u  ; as xcmim1
xcmim9 ct vss cap_cmim w=28u l=28u  ; as xcmim1
xdis ct enb vss vss sg13_lv_nmos w=1u l=0.13u  ; empties 40 pF in well under 1 us with en low
.ends ct_rail
