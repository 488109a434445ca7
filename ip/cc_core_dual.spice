* cc_core_dual
.subckt cc_core_dual IN1 RANGE1 EN1 IBIAS1 A1 IN2 RANGE2 EN2 IBIAS2 A2 VDD VSS
XCORE1 IN1 RANGE1 EN1 IBIAS1 A1 VDD VSS cc_core        ; peak channel
XCORE2 IN2 RANGE2 EN2 IBIAS2 A2 VDD VSS cc_core        ; valley channel, drawn mirrored about the common axis
.ends cc_core_dual
