* ls_hv
.subckt ls_hv A Y VDD VDDH VSS

* INPUT COMPLEMENT
XMinvn a_n A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1          ; complement made here, so the pull-downs always get opposite full-swing inputs
XMinvp a_n A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1          ; twice the NMOS for a mid-rail trip, drives about 18 fF of XMn2 gate

* LATCH
XMn1 y_n A VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4            ; 240 uA at VGS 1.08 V, ss_cold, against 185 uA of a latch PMOS at 3.6 V
XMn2 y_latch a_n VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4      ; same as XMn1
XMp1 y_n y_latch VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1    ; narrow so the pull-downs win by 8 to 1 in width, above the 6.1 needed at ss_cold
XMp2 y_latch y_n VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1    ; same as XMp1
XMcap VDDH y_latch VDDH VDDH sg13_hv_pmos w=2u l=0.45u ng=1  ; about 4.6 fF to VDDH, lifts y_latch on a VDDH ramp so the latch wakes with y_n low

* OUTPUT
XMon Y y_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1            ; drives 5 fF of driver input, 5 fF of wire and XMycap
XMop Y y_n VDDH VDDH sg13_hv_pmos w=2u l=0.45u ng=1          ; twice the NMOS for about equal edges
XMycap VDDH Y VDDH VDDH sg13_hv_pmos w=2u l=1.5u ng=1        ; about 15 fF to VDDH, see below

* XMycap makes Y ride up with VDDH while every hv device is still below threshold. Without
* it the much wider driver wakes first, sees Y near VDDH/3 and can pull GATE up to VDDH
* as VDDH passes 0.8 V to 1 V.

* VDD-GOOD REFERENCE
XMref1 ref_1 ref_1 VDDH VDDH sg13_hv_pmos w=1.2u l=6u ng=1        ; four equal diodes put vdd_ref at VDDH/4
XMref2 ref_2 ref_2 ref_1 ref_1 sg13_hv_pmos w=1.2u l=6u ng=1      ; 7.2 um2 each for 2 mV of hold spread
XMref3 vdd_ref vdd_ref ref_2 ref_2 sg13_hv_pmos w=1.2u l=6u ng=1  ; each diode in its own well, so all four match
XMref4 VSS VSS vdd_ref vdd_ref sg13_hv_pmos w=1.2u l=6u ng=1      ; vdd_ref is 0.75 V at 3.0 V and 0.9 V at 3.6 V

* VDD-GOOD COMPARATOR
* vdd_low is pulled up by twice the reference current and down by XMsense, so with VDD at 0 its
* only DC state is high and the hold needs nothing from the core domain. XMsense differs from
* XMcompare in finger width and length, not by a count of equal units. A plain current ratio
* costs about three times more VDD in strong inversion (hot, 3.6 V) than in weak inversion (cold,
* 3.0 V), which would push the release up before it lifted the hold.
XMcompare mirror vdd_ref VSS VSS sg13_hv_nmos w=0.9u l=2.5u ng=2  ; reference current, a third of the detector's 6 uA at the slow corners; 0.45 um fingers carry the most of it when cold
XMmirror1 mirror mirror VDDH VDDH sg13_hv_pmos w=1u l=3u ng=1     ; one unit of the mirror
XMmirror2 vdd_low mirror VDDH VDDH sg13_hv_pmos w=2u l=3u ng=2    ; two units, so vdd_low charges at twice the reference current in a brown-out
XMsense vdd_low VDD VSS VSS sg13_hv_nmos w=1.8u l=2.8u ng=2        ; two 0.9 um fingers, one drain strip on vdd_low; VDD passes vdd_ref by 46 mV to 97 mV before it pulls vdd_low down

* HOLD
* The MOS capacitors pull each hold node toward its VDD-low level while VDDH ramps and the
* inverters are still below threshold.
XMlowcap VDDH vdd_low VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u ng=1   ; about 1.2 fF to VDDH, kept small because it slows the brown-out response
XMgoodcap VSS vdd_good VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1     ; about 2.3 fF to VSS
XMholdcap VDDH hold VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1      ; about 2.3 fF to VDDH
XMgoodn vdd_good vdd_low VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1  ; NMOS over five times the PMOS puts the trip below 1 V, so a brown-out is seen early
XMgoodp vdd_good vdd_low VDDH VDDH sg13_hv_pmos w=0.3u l=0.9u ng=1   ; weak pull-up, only drives the hold inverter; the narrowest hv PCell width at twice the length keeps the W/L of 0.15 by 0.45
XMholdn hold vdd_good VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1    ; small inverter into XMhold
XMholdp hold vdd_good VDDH VDDH sg13_hv_pmos w=1.2u l=0.45u ng=1  ; PMOS four times the NMOS, for a fast rise of hold in a brown-out
XMhold y_n hold VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1           ; 1 mA at 3.6 V, ss_cold, 5.6 times a fully-on XMp1, so it flips a latch left with GATE high
.ends
