* ls_hv
.subckt ls_hv A Y VDD VDDH VSS

* INPUT COMPLEMENT
XMinvn a_n A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMinvp a_n A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* LATCH
XMn1 y_n A VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4
XMn2 y_latch a_n VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4
XMp1 y_n y_latch VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
XMp2 y_latch y_n VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
XMcap VDDH y_latch VDDH VDDH sg13_hv_pmos w=2u l=0.45u ng=1

* OUTPUT
XMon Y y_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMop Y y_n VDDH VDDH sg13_hv_pmos w=2u l=0.45u ng=1

* VDD-GOOD REFERENCE
XMref1 ref_1 ref_1 VDDH VDDH sg13_hv_pmos w=0.3u l=2u ng=1
XMref2 ref_2 ref_2 ref_1 ref_1 sg13_hv_pmos w=0.3u l=2u ng=1
XMref3 vdd_ref vdd_ref ref_2 ref_2 sg13_hv_pmos w=0.3u l=2u ng=1
XMref4 VSS VSS vdd_ref vdd_ref sg13_hv_pmos w=0.3u l=2u ng=1

* VDD-GOOD COMPARATOR
XMsense mirror VDD VSS VSS sg13_hv_nmos w=0.15u l=5u ng=1
XMmirror1 mirror mirror VDDH VDDH sg13_hv_pmos w=0.3u l=2u ng=1
XMmirror2 vdd_good mirror VDDH VDDH sg13_hv_pmos w=0.3u l=2u ng=1
XMcompare vdd_good vdd_ref VSS VSS sg13_hv_nmos w=0.15u l=5u ng=1

* HOLD
XMholdn hold vdd_good VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMholdp hold vdd_good VDDH VDDH sg13_hv_pmos w=0.6u l=0.45u ng=1
XMhold y_n hold VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
.ends
