* cc_core
.subckt cc_core IN RANGE EN IBIAS A VDD VSS
XBIAS IBIAS EN A RANGE IN ENB VBN VBP VDD VSS cc_bias
XINPUT IN EN ENB VBN VBP X GN GP VDD VSS cc_input
XPP IN GN GP RANGE EN VDD VSS cc_pushpull
XINV1 X EN X1 VDD VSS cc_inv
XINV2A X1 EN A VDD VSS cc_inv
XINV2B X1 EN A VDD VSS cc_inv

.ends cc_core
