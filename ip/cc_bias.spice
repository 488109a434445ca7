* cc_bias
.subckt cc_bias IBIAS EN A RANGE IN ENB VBN VBP VDD VSS

* ENABLE
XPEN ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u        ; local EN inverter, drives only switch gates
XNEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* REFERENCE
XNREF IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=2 ; 1 uA/um at L 1u, VGS near 0.45 V at tt, keeps 10 uA in saturation
XNPASS VBN EN IBIAS VSS sg13_lv_nmos w=1u l=0.13u      ; passes the reference gate to every NMOS mirror while enabled
XNPARK VBN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; parks VBN at VSS when disabled

* PMOS LINE
XNPREF PREF VBN VSS VSS sg13_lv_nmos w=2u l=1u         ; 2 uA, a fifth of the reference
XPREF PREF PREF VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2  ; weak inversion so the battery sources saturate at about 80 mV
XPPASS VBP ENB PREF VDD sg13_lv_pmos w=1u l=0.13u      ; passes the PMOS gate line while enabled
XPPARK VBP EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u      ; parks VBP at VDD when disabled

* HYSTERESIS, 20 UA RANGE
XPH1 HP1 VBP VDD VDD sg13_lv_pmos w=0.3u l=5u          ; 40 nA, 1/50 of PREF in W/L
XPS1 IN A HP1 VDD sg13_lv_pmos w=0.3u l=0.13u          ; sources into IN while A is low (GATE high)
XNS1 IN A HN1 VSS sg13_lv_nmos w=0.3u l=0.13u          ; sinks from IN while A is high
XNH1 HN1 VBN VSS VSS sg13_lv_nmos w=0.3u l=7.5u        ; 40 nA, 1/250 of the reference in W/L

* HYSTERESIS, 200 UA RANGE EXTRA
XPRB RANGEB RANGE VDD VDD sg13_lv_pmos w=0.6u l=0.13u  ; local RANGE inverter
XNRB RANGEB RANGE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPH2 HP2 VBP VDD VDD sg13_lv_pmos w=0.36u l=0.67u      ; 360 nA, 9 times the 20 uA range current
XPR2 HP3 RANGEB HP2 VDD sg13_lv_pmos w=0.3u l=0.13u
XPS2 IN A HP3 VDD sg13_lv_pmos w=0.3u l=0.13u
XNS2 IN A HN3 VSS sg13_lv_nmos w=0.3u l=0.13u
XNR2 HN3 RANGE HN2 VSS sg13_lv_nmos w=0.3u l=0.13u
XNH2 HN2 VBN VSS VSS sg13_lv_nmos w=0.36u l=1u          ; 360 nA
.ends cc_bias
