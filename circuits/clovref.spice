* clovref top level

.include core.spice
.include periphery.spice

* BLOCKS
* Both feedback loops are left open here, the core loop between PG_OUT and PG
* and the buffer loop between the ladder's tap TAP and INN. clovref closes
* both, and the loop-gain benches insert Tian's probe into one of them, so
* every bench simulates the same two drawn cells.
.subckt clovref_open VDD VSS EN RSEL VREF PG_OUT PG TAP INN
xcore VDD VSS PDN PDN_B PG_OUT PG VBG_RAW IBIAS core
xperiphery VDD VSS EN RSEL VREF PG VBG_RAW IBIAS PDN PDN_B TAP INN periphery
.ends clovref_open

* THE TOP, ports VDD VSS EN RSEL VREF
.subckt clovref VDD VSS EN RSEL VREF
xblocks VDD VSS EN RSEL VREF PG PG INN INN clovref_open
.ends clovref
