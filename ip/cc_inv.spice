* cc_inv
.subckt cc_inv I E O VDD VSS
XP1 O I VDD VDD sg13_lv_pmos w=3u l=0.2u ng=2          ; Wp/Wn of 3 puts the trip at VDD/2 with the series enable device (same ratio as the input inverter)
XP2 O E VDD VDD sg13_lv_pmos w=0.3u l=0.13u            ; enable pull-up, only has to hold O high when E is low
XN1 O I M VSS sg13_lv_nmos w=1u l=0.2u                 ; L 0.2u gives a gain near 24 at the trip, gm/ID about 12 at tt
XN2 M E VSS VSS sg13_lv_nmos w=3u l=0.13u              ; series enable, 3x wide so it drops under 10 mV at the trip current
.ends cc_inv
