* spordel
.subckt spordel IN RANGE EN IBIAS GATE VDD VDDH VSS
XCORE IN RANGE EN IBIAS A VDD VSS cc_core
XLS A Y VDD VDDH VSS ls_hv
XDRV Y GATE VDDH VSS drv_hv

* WIRE LOADS
* Estimates for the schematic, dropped once the blocks are drawn.
XWY Y VSS cparasitic c=5f
XWGATE GATE VSS cparasitic c=20f
.ends spordel
