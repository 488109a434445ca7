* spordel_dual
.subckt spordel_dual IN1 RANGE1 EN1 IBIAS1 GATE1 IN2 RANGE2 EN2 IBIAS2 GATE2 VDD VDDH VSS
XCORES IN1 RANGE1 EN1 IBIAS1 A1 IN2 RANGE2 EN2 IBIAS2 A2 VDD VSS cc_core_dual

* PEAK CHANNEL
XLS1 A1 Y1 VDD VDDH VSS ls_hv
XDRV1 Y1 GATE1 VDDH VSS drv_hv

* VALLEY CHANNEL
XLS2 A2 Y2 VDD VDDH VSS ls_hv
XDRV2 Y2 GATE2 VDDH VSS drv_hv
.ends spordel_dual
