* drv_hv
.subckt drv_hv Y GATE VDDH VSS
XMn1 stage1 Y VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMp1 stage1 Y VDDH VDDH sg13_hv_pmos w=1.5u l=0.45u ng=1
XMn2 stage2 stage1 VSS VSS sg13_hv_nmos w=2.5u l=0.45u ng=1
XMp2 stage2 stage1 VDDH VDDH sg13_hv_pmos w=6u l=0.45u ng=2
XMn3 GATE stage2 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=4
XMp3 GATE stage2 VDDH VDDH sg13_hv_pmos w=24u l=0.45u ng=8
.ends
