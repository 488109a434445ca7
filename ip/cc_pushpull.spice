* cc_pushpull
.subckt cc_pushpull IN GN GP RANGE EN VDD VSS

* RANGE SWITCHES
* The range units are also parked while EN is low. XPSN alone would leave GNU a PMOS threshold above the parked GN, and the nine NMOS units would then draw about 14 uA from VDD.
XPRB1 RANGEB RANGE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; NAND of RANGE and EN, static
XPRB2 RANGEB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNRB1 RANGEB RANGE NRB VSS sg13_lv_nmos w=0.6u l=0.13u ; series pair at twice the inverter width
XNRB2 NRB EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPRO RANGEON RANGEB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNRO RANGEON RANGEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPSN GNU RANGEB GN VDD sg13_lv_pmos w=1u l=0.13u      ; passes GN near VDD to the range units
XNON GNU RANGEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; range NMOS gates at VSS on the 20 uA range and while disabled
XNSP GPU RANGEON GP VSS sg13_lv_nmos w=1u l=0.13u     ; passes GP near VSS to the range units
XPOP GPU RANGEON VDD VDD sg13_lv_pmos w=0.3u l=0.13u   ; range PMOS gates at VDD on the 20 uA range and while disabled

* UNIT FOR BOTH RANGES
* Drain terminal on IN puts the inner diffusion of the two fingers there, which halves the junction area on IN.
XFN0 IN GN VDD VSS sg13_lv_nmos w=2u l=0.13u ng=2      ; 0.5 uA Iq in weak inversion, VGS about 0.5 V at ss_cold
XFP0 IN GP VSS IN sg13_lv_pmos w=2u l=0.13u ng=2       ; body on IN removes the body effect from the headroom

* RANGE UNITS
XFN1 IN GNU VDD VSS sg13_lv_nmos w=2u l=0.13u ng=2
XFN2 IN GNU VDD VSS sg13_lv_nmos w=2u l=0.13u ng=2
XFN3 IN GNU VDD VSS sg13_lv_nmos w=2u l=0.13u ng=2
XFN4 IN GNU VDD VSS sg13_lv_nmos w=2u l=0.13u ng=2
XFN5 IN GNU VDD VSS sg13_lv_nmos w=2u l=0.13u ng=2
XFN6 IN GNU VDD VSS sg13_lv_nmos w=2u l=0.13u ng=2
XFN7 IN GNU VDD VSS sg13_lv_nmos w=2u l=0.13u ng=2
XFN8 IN GNU VDD VSS sg13_lv_nmos w=2u l=0.13u ng=2
XFN9 IN GNU VDD VSS sg13_lv_nmos w=2u l=0.13u ng=2
XFP1 IN GPU VSS IN sg13_lv_pmos w=2u l=0.13u ng=2
XFP2 IN GPU VSS IN sg13_lv_pmos w=2u l=0.13u ng=2
XFP3 IN GPU VSS IN sg13_lv_pmos w=2u l=0.13u ng=2
XFP4 IN GPU VSS IN sg13_lv_pmos w=2u l=0.13u ng=2
XFP5 IN GPU VSS IN sg13_lv_pmos w=2u l=0.13u ng=2
XFP6 IN GPU VSS IN sg13_lv_pmos w=2u l=0.13u ng=2
XFP7 IN GPU VSS IN sg13_lv_pmos w=2u l=0.13u ng=2
XFP8 IN GPU VSS IN sg13_lv_pmos w=2u l=0.13u ng=2
XFP9 IN GPU VSS IN sg13_lv_pmos w=2u l=0.13u ng=2
.ends cc_pushpull
