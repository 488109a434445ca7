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
* They also carry a fall of X onto GP (a rise onto GN) faster than the battery's 1 uA can, so a follower left off after
* full scale turns back on before X reaches the inv1 trip (note on the recovery from full scale).
XCN X GN cap_cmim w=20u l=20u                          ; 600 fF, about ten times the gates and wiring on GN on the 200 uA range
XCP X GP cap_cmim w=20u l=20u                          ; 600 fF, about ten times the gates and wiring on GP on the 200 uA range
XCM X IN cap_cmim w=3.6u l=3.6u                        ; 20 fF Miller across the input inverter, splits the X and IN poles

* GATE CLAMP
* X is held within one battery voltage of a follower gate that has stopped following it (its battery source at a
* rail, or X moving faster than 1 uA can drag the gate through XCN or XCP). Without the clamp a battery half
* collapsed at full scale is rebuilt at 1 uA through 600 fF, which made the slow crossing after a clamp at ss_cold
* 27 ns late. The clamp acts on X, never on the gates, so it does not restore a battery during a recovery step.
XRNS DN GN X VSS sg13_lv_nmos w=2u l=0.13u ng=2         ; sense copy of one NMOS replica, 0.25 uA
XPSD DN DN VDD VDD sg13_lv_pmos w=1u l=1u
XPSM BN DN VDD VDD sg13_lv_pmos w=2u l=1u ng=2          ; twice the sense current, so BN lets go within a few ns
XNSI BN VBN VSS VSS sg13_lv_nmos w=0.3u l=2u            ; threshold, well below the mirrored rest current
XPCL VSS BN X X sg13_lv_pmos w=1u l=0.13u ng=2          ; pulls X down to GN less one battery voltage
XPCE BN EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRPS DP GP X X sg13_lv_pmos w=2u l=0.13u ng=2           ; sense copy of one PMOS replica, 0.25 uA
XNSD DP DP VSS VSS sg13_lv_nmos w=0.5u l=1u
XNSM BP DP VSS VSS sg13_lv_nmos w=1u l=1u ng=2
XPSI BP VBP VDD VDD sg13_lv_pmos w=0.5u l=1u            ; threshold, well below the mirrored rest current
XNCL VDD BP X VSS sg13_lv_nmos w=1u l=0.13u ng=2        ; pulls X up to GP plus one battery voltage
XNCE BP ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* DISABLE
XNGN GN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u        ; NMOS followers off
XPGP GP EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u         ; PMOS followers off
XNIN IN ENB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2     ; holds IN near VSS against 360 uA so no inverter sits at its trip
.ends cc_input
