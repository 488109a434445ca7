* drv_hv
.subckt drv_hv Y GATE VDDH VSS

* FIRST STAGE
XMn1 stage1 Y VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1        ; about 4.8 fF of gate on Y with XMp1
XMp1 stage1 Y VDDH VDDH sg13_hv_pmos w=1.5u l=0.45u ng=1      ; 2.5 times the NMOS, close to the 2.8 current ratio at 3.0 V

* SECOND STAGE
XMn2 stage2 stage1 VSS VSS sg13_hv_nmos w=2.5u l=0.45u ng=1   ; taper 4.1, 19.6 fF with XMp2
XMp2 stage2 stage1 VDDH VDDH sg13_hv_pmos w=6u l=0.45u ng=2   ; taper 4

* OUTPUT STAGE
XMn3 GATE stage2 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=4      ; taper 4, 78 fF with XMp3 against 0.46 pF of switch gate and 20 fF of wire
XMp3 GATE stage2 VDDH VDDH sg13_hv_pmos w=24u l=0.45u ng=8    ; 3.5 mA at 3.0 V, ss_cold, a 10 to 90 % edge near 0.4 ns against 2 ns
.ends
