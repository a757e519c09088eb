* clovref top level

.include core.spice
.include ../build/netlist/startup.spice
.include ../build/netlist/noise_filter.spice
.include ../build/netlist/buffer.spice
.include ../build/netlist/range_ladder.spice
.include ../build/netlist/enable.spice

* BLOCKS AND ROUTES
* Both feedback loops are left open here, the core loop between PG_OUT and PG
* and the buffer loop between the ladder's tap TAP and INN. clovref closes
* both, and the loop-gain benches insert Tian's probe into one of them, so
* every bench simulates the same list of blocks.
.subckt clovref_open VDD VSS EN RSEL VREF PG_OUT PG TAP INN
xenable VDD VSS EN PDN PDN_B enable
xcore VDD VSS PDN PDN_B PG_OUT PG VBG_RAW IBIAS core
xstartup VDD VSS PG PDN PDN_B startup
xfilter VBG_RAW VBG VSS PDN noise_filter
xbuffer VDD VSS VBG INN VREF IBIAS PDN PDN_B buffer
xladder VDD VSS VREF TAP RSEL range_ladder

* top-level routes between blocks
xcw1 PG VSS cparasitic c=20f
xcw2 VBG_RAW VSS cparasitic c=20f
xcw3 VBG VSS cparasitic c=20f
xcw4 IBIAS VSS cparasitic c=10f
xcw5 INN VSS cparasitic c=10f
xcw6 PDN VSS cparasitic c=30f
xcw7 PDN_B VSS cparasitic c=30f
.ends clovref_open

* THE TOP, ports VDD VSS EN RSEL VREF
.subckt clovref VDD VSS EN RSEL VREF
xblocks VDD VSS EN RSEL VREF PG PG INN INN clovref_open
.ends clovref
