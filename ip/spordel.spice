* spordel
.subckt spordel IN RANGE EN IBIAS GATE VDD VDDH VSS
XCORE IN RANGE EN IBIAS A VDD VSS cc_core
XLS A Y VDD VDDH VSS ls_hv
XDRV Y GATE VDDH VSS drv_hv

* WIRE LOADS
* Estimate for the schematic of ls_hv, dropped once it is drawn.
XWY Y VSS cparasitic c=5f
.ends spordel
