* clovref top level

.include core.spice
.include periphery.spice

* BLOCKS
* Both feedback loops are left open here, the core loop between PG_OUT and PG
* and the buffer loop between the ladder's tap TAP and INN. clovref closes
* both, and the loop-gain benches insert Tian's probe into one of them, so
* every bench simulates the same two drawn cells.
.subckt clovref_open VDD VSS EN RSEL VREF PG_OUT PG TAP INN UNITY
+ TRIM_TC0 TRIM_TC1 TRIM_TC2 TRIM_TC3 TRIM_TC4 TRIM_TC5
+ TRIM_LO0 TRIM_LO1 TRIM_LO2 TRIM_LO3 TRIM_LO4
+ TRIM_HI0 TRIM_HI1 TRIM_HI2 TRIM_HI3 TRIM_HI4
xcore VDD VSS PDN PDN_B PG_OUT PG VBG_RAW IBIAS
+ TRIM_TC0 TRIM_TC1 TRIM_TC2 TRIM_TC3 TRIM_TC4 TRIM_TC5 core
xperiphery VDD VSS EN RSEL VREF PG VBG_RAW IBIAS PDN PDN_B TAP INN UNITY
+ TRIM_LO0 TRIM_LO1 TRIM_LO2 TRIM_LO3 TRIM_LO4
+ TRIM_HI0 TRIM_HI1 TRIM_HI2 TRIM_HI3 TRIM_HI4 periphery
.ends clovref_open

* THE TOP
.subckt clovref VDD VSS EN RSEL VREF UNITY
+ TRIM_TC0 TRIM_TC1 TRIM_TC2 TRIM_TC3 TRIM_TC4 TRIM_TC5
+ TRIM_LO0 TRIM_LO1 TRIM_LO2 TRIM_LO3 TRIM_LO4
+ TRIM_HI0 TRIM_HI1 TRIM_HI2 TRIM_HI3 TRIM_HI4
xblocks VDD VSS EN RSEL VREF PG PG INN INN UNITY
+ TRIM_TC0 TRIM_TC1 TRIM_TC2 TRIM_TC3 TRIM_TC4 TRIM_TC5
+ TRIM_LO0 TRIM_LO1 TRIM_LO2 TRIM_LO3 TRIM_LO4
+ TRIM_HI0 TRIM_HI1 TRIM_HI2 TRIM_HI3 TRIM_HI4 clovref_open
.ends clovref
