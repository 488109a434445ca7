* cc_input
.subckt cc_input IN EN ENB VBN VBP X GN GP VDD VSS

* INPUT INVERTER
XPI X IN VDD VDD sg13_lv_pmos w=6u l=0.2u ng=4         ; twice cc_inv, so the trip tracks inv1 and X swings about 24 times IN
XPIE X EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNI X IN MI VSS sg13_lv_nmos w=2u l=0.2u ng=2
XNIE MI EN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2

* BATTERY SOURCES
XPB GN VBP VDD VDD sg13_lv_pmos w=4u l=0.5u           ; copy of XPREF, 1 uA
XNB GP VBN VSS VSS sg13_lv_nmos w=2u l=1u              ; one unit of the reference, 1 uA

* BATTERY REPLICAS
* Four copies of one follower unit at four times Iq set GN and GP one follower VGS off X. Iq is 0.25 uA,
* where the offset is about half its value at 0.5 uA and the 20 uA delay is within 0.15 ns of its best.
XRN1 GN GN X VSS sg13_lv_nmos w=2u l=0.13u ng=2
XRN2 GN GN X VSS sg13_lv_nmos w=2u l=0.13u ng=2
XRN3 GN GN X VSS sg13_lv_nmos w=2u l=0.13u ng=2
XRN4 GN GN X VSS sg13_lv_nmos w=2u l=0.13u ng=2
XRP1 GP GP X X sg13_lv_pmos w=2u l=0.13u ng=2
XRP2 GP GP X X sg13_lv_pmos w=2u l=0.13u ng=2
XRP3 GP GP X X sg13_lv_pmos w=2u l=0.13u ng=2
XRP4 GP GP X X sg13_lv_pmos w=2u l=0.13u ng=2

* COMPENSATION
* The bypass capacitors carry X onto the follower gates above the replica pole, which the range gates bring down to about 300 MHz on the 200 uA range.
XCN X GN cap_cmim w=5.7u l=5.7u                        ; 50 fF, against about 30 fF of gates on GN
XCP X GP cap_cmim w=5.7u l=5.7u                        ; 50 fF, against about 30 fF of gates on GP
XCM X IN cap_cmim w=3.6u l=3.6u                        ; 20 fF Miller across the input inverter, splits the X and IN poles

* DISABLE
XNGN GN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u        ; NMOS followers off
XPGP GP EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u         ; PMOS followers off
XNIN IN ENB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2     ; holds IN near VSS against 360 uA so no inverter sits at its trip
.ends cc_input
