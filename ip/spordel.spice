* spordel
.subckt spordel IN RANGE EN IBIAS GATE VDD VDDH VSS
XCORE IN RANGE EN IBIAS A VDD VSS cc_core
XLS A Y VDD VDDH VSS ls_hv
XDRV Y GATE VDDH VSS drv_hv
.ends spordel
