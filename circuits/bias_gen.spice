.subckt bias_gen iref en vb_tail vb_buf vb_dly vdd vss
* REFERENCE
xref iref iref vss vss sg13_lv_nmos w=0.25u l=0.3u ng=1  ; long l like the starving devices, 0.62 V at typ, so the short tail devices carry less at ff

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
.ends bias_gen
