* cc_bias
.subckt cc_bias IBIAS EN A RANGE IN ENB VBN VBP VDD VSS

* ENABLE
XPEN ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u        ; local EN inverter, drives only switch gates
XNEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* REFERENCE
* Every NMOS mirror is built from one unit of 2 um by 1 um per finger. The lv NMOS current per micron at
* L = 1 um rises by a third from 1 um to 10 um fingers, so mirrors with unequal fingers do not copy.
XNCAS IBIAS IBIAS REF VSS sg13_lv_nmos w=20u l=1u ng=10 ; IBIAS one VGS above REF, gate of the PMOS line cascode
XNREF REF REF VSS VSS sg13_lv_nmos w=20u l=1u ng=10    ; ten units at 1 uA, weak inversion
XNPASS VBN EN REF VSS sg13_lv_nmos w=1u l=0.13u        ; passes the reference gate to every NMOS mirror while enabled
XNPARK VBN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; parks VBN at VSS when disabled

* PMOS LINE
* In weak inversion the lv NMOS current rises by about a third from 0.3 V to 0.8 V of VDS, which
* unbalanced the two battery sources by 0.55 uA. XNPC holds XNPREF at the VDS of XNREF and XNB.
XNPREF PC VBN VSS VSS sg13_lv_nmos w=2u l=1u           ; one unit, 1 uA
XNPC PREF IBIAS PC VSS sg13_lv_nmos w=2u l=1u          ; same density as XNCAS, so PC sits at REF
XPREF PREF PREF VDD VDD sg13_lv_pmos w=4u l=0.5u       ; weak inversion so the battery sources saturate at about 80 mV
XPPASS VBP ENB PREF VDD sg13_lv_pmos w=1u l=0.13u      ; passes the PMOS gate line while enabled
XPPARK VBP EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u      ; parks VBP at VDD when disabled

* HYSTERESIS STEERING
* A is not full swing while X sits near its trip, and the hysteresis switches on A alone would turn at about 0.35 V,
* well below the level shifter's decision at mid-rail. AH is A restored by two inverters, the first a copy of the
* level shifter's input inverter, so the hysteresis current changes over exactly where GATE does.
XPA1 AB A VDD VDD sg13_lv_pmos w=2u l=0.13u            ; same size as the level shifter's input inverter
XNA1 AB A VSS VSS sg13_lv_nmos w=1u l=0.13u
XPA2 AH AB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNA2 AH AB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* HYSTERESIS, 20 UA RANGE
XPS1 HP1 AH VDD VDD sg13_lv_pmos w=0.3u l=0.13u         ; sources into IN while GATE is high; on the supply side, so AH does not kick IN
XPH1 IN VBP HP1 VDD sg13_lv_pmos w=0.6u l=0.4u         ; 200 nA at tt, ten times the input noise of 22 nA rms at ff_hot, equal to XNH1
XNH1 IN VBN HN1 VSS sg13_lv_nmos w=0.3u l=1u           ; 190 nA at tt, equal to XPH1 within 7 nA from -20 C to 110 C. Narrow devices do not scale by W/L
XNS1 HN1 AH VSS VSS sg13_lv_nmos w=0.3u l=0.13u         ; sinks from IN while GATE is low; on the ground side, so AH does not kick IN

* HYSTERESIS, 200 UA RANGE EXTRA
XPRB RANGEB RANGE VDD VDD sg13_lv_pmos w=0.6u l=0.13u  ; local RANGE inverter
XNRB RANGEB RANGE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPS2 HP3 AH VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPR2 HP2 RANGEB HP3 VDD sg13_lv_pmos w=0.3u l=0.13u
XPH2 IN VBP HP2 VDD sg13_lv_pmos w=5.4u l=0.67u        ; 1.2 uA at tt, 1.4 uA in all against 163 nA rms of noise at ff_hot
XNH2 IN VBN HN2 VSS sg13_lv_nmos w=1.8u l=0.7u         ; 1.1 uA at tt, sink and source equal within 0.15 uA from -20 C to 110 C
XNR2 HN2 RANGE HN3 VSS sg13_lv_nmos w=0.3u l=0.13u
XNS2 HN3 AH VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends cc_bias
